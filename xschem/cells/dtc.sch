v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 0 0 0 {name=p1 lab=in}
C {opin.sym} -600 40 0 0 {name=p2 lab=out}
C {ipin.sym} -600 80 0 0 {name=p3 lab=d0}
C {ipin.sym} -600 120 0 0 {name=p4 lab=d1}
C {ipin.sym} -600 160 0 0 {name=p5 lab=d2}
C {ipin.sym} -600 200 0 0 {name=p6 lab=d3}
C {ipin.sym} -600 240 0 0 {name=p7 lab=d4}
C {ipin.sym} -600 280 0 0 {name=p8 lab=d5}
C {ipin.sym} -600 320 0 0 {name=p9 lab=d6}
C {ipin.sym} -600 360 0 0 {name=p10 lab=d7}
C {iopin.sym} -600 400 0 0 {name=p11 lab=vdd}
C {iopin.sym} -600 440 0 0 {name=p12 lab=vss}
C {pfet.sym} 0 0 0 0 {name=MP1 spiceprefix=N model=pmos_lvt l=20e-9 nfin=8}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=n1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {input stage, fast enough that n1 settles long before n2 crosses} 40 -10 0 0 0.2 0.2 {}
C {nfet.sym} 0 100 0 0 {name=MN1 spiceprefix=N model=nmos_lvt l=20e-9 nfin=8}
C {lab_pin.sym} 20 70 0 0 {name=l5 lab=n1}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=in}
C {lab_pin.sym} 20 130 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 100 0 0 {name=l8 lab=vss}
T {sized as its pmos} 40 90 0 0 0.2 0.2 {}
C {pfet.sym} 300 0 0 0 {name=MP2 spiceprefix=N model=pmos_lvt l=20e-9 nfin=7}
C {lab_pin.sym} 320 -30 0 0 {name=l9 lab=n2}
C {lab_pin.sym} 280 0 0 0 {name=l10 lab=n1}
C {lab_pin.sym} 320 30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 320 0 0 0 {name=l12 lab=vdd}
T {weak pmos sets the lsb and full scale of the rising edge} 340 -10 0 0 0.2 0.2 {}
C {nfet.sym} 300 100 0 0 {name=MN2 spiceprefix=N model=nmos_lvt l=20e-9 nfin=28}
C {lab_pin.sym} 320 70 0 0 {name=l13 lab=n2}
C {lab_pin.sym} 280 100 0 0 {name=l14 lab=n1}
C {lab_pin.sym} 320 130 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 320 100 0 0 {name=l16 lab=vss}
T {strong pull-down empties the bank within the low phase, so every rising edge starts from vss} 340 90 0 0 0.2 0.2 {}
C {pfet.sym} 600 0 0 0 {name=MP3 spiceprefix=N model=pmos_lvt l=20e-9 nfin=24}
C {lab_pin.sym} 620 -30 0 0 {name=l17 lab=n3}
C {lab_pin.sym} 580 0 0 0 {name=l18 lab=n2}
C {lab_pin.sym} 620 30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 620 0 0 0 {name=l20 lab=vdd}
T {wide receiver: low fanout keeps its slew-dependent delay small, which bends the curve} 640 -10 0 0 0.2 0.2 {}
C {nfet.sym} 600 100 0 0 {name=MN3 spiceprefix=N model=nmos_lvt l=20e-9 nfin=24}
C {lab_pin.sym} 620 70 0 0 {name=l21 lab=n3}
C {lab_pin.sym} 580 100 0 0 {name=l22 lab=n2}
C {lab_pin.sym} 620 130 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 620 100 0 0 {name=l24 lab=vss}
T {sized as its pmos} 640 90 0 0 0.2 0.2 {}
C {pfet.sym} 900 0 0 0 {name=MP4 spiceprefix=N model=pmos_lvt l=20e-9 nfin=8}
C {lab_pin.sym} 920 -30 0 0 {name=l25 lab=out}
C {lab_pin.sym} 880 0 0 0 {name=l26 lab=n3}
C {lab_pin.sym} 920 30 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 920 0 0 0 {name=l28 lab=vdd}
T {drives the pfd and sense flop ref inputs} 940 -10 0 0 0.2 0.2 {}
C {nfet.sym} 900 100 0 0 {name=MN4 spiceprefix=N model=nmos_lvt l=20e-9 nfin=8}
C {lab_pin.sym} 920 70 0 0 {name=l29 lab=out}
C {lab_pin.sym} 880 100 0 0 {name=l30 lab=n3}
C {lab_pin.sym} 920 130 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 920 100 0 0 {name=l32 lab=vss}
T {sized as its pmos} 940 90 0 0 0.2 0.2 {}
C {capa.sym} 0 400 0 0 {name=C0 value=\{2.15e-15*cscale\}}
C {lab_pin.sym} 0 370 0 0 {name=l33 lab=n2}
C {lab_pin.sym} 0 430 0 0 {name=l34 lab=bank0}
T {unit capacitor plus a trim that makes up for the wire load of its bottom plate} 40 390 0 0 0.2 0.2 {}
C {nfet.sym} 0 500 0 0 {name=MS0 spiceprefix=N model=nmos_lvt l=20e-9 nfin=8}
C {lab_pin.sym} 20 470 0 0 {name=l35 lab=bank0}
C {lab_pin.sym} -20 500 0 0 {name=l36 lab=d0}
C {lab_pin.sym} 20 530 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 20 500 0 0 {name=l38 lab=vss}
T {switch fins scale with the capacitor, so every bit has one rc and one parasitic share} 40 490 0 0 0.2 0.2 {}
C {capa.sym} 250 400 0 0 {name=C1 value=\{4.15e-15*cscale\}}
C {lab_pin.sym} 250 370 0 0 {name=l39 lab=n2}
C {lab_pin.sym} 250 430 0 0 {name=l40 lab=bank1}
T {bit 1: 2 units} 290 390 0 0 0.2 0.2 {}
C {nfet.sym} 250 500 0 0 {name=MS1 spiceprefix=N model=nmos_lvt l=20e-9 nfin=16}
C {lab_pin.sym} 270 470 0 0 {name=l41 lab=bank1}
C {lab_pin.sym} 230 500 0 0 {name=l42 lab=d1}
C {lab_pin.sym} 270 530 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 270 500 0 0 {name=l44 lab=vss}
T {bit 1: 2 unit switches} 290 490 0 0 0.2 0.2 {}
C {capa.sym} 500 400 0 0 {name=C2 value=\{8.15e-15*cscale\}}
C {lab_pin.sym} 500 370 0 0 {name=l45 lab=n2}
C {lab_pin.sym} 500 430 0 0 {name=l46 lab=bank2}
T {bit 2: 4 units} 540 390 0 0 0.2 0.2 {}
C {nfet.sym} 500 500 0 0 {name=MS2 spiceprefix=N model=nmos_lvt l=20e-9 nfin=32}
C {lab_pin.sym} 520 470 0 0 {name=l47 lab=bank2}
C {lab_pin.sym} 480 500 0 0 {name=l48 lab=d2}
C {lab_pin.sym} 520 530 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 520 500 0 0 {name=l50 lab=vss}
T {bit 2: 4 unit switches} 540 490 0 0 0.2 0.2 {}
C {capa.sym} 750 400 0 0 {name=C3 value=\{1.615e-14*cscale\}}
C {lab_pin.sym} 750 370 0 0 {name=l51 lab=n2}
C {lab_pin.sym} 750 430 0 0 {name=l52 lab=bank3}
T {bit 3: 8 units} 790 390 0 0 0.2 0.2 {}
C {nfet.sym} 750 500 0 0 {name=MS3 spiceprefix=N model=nmos_lvt l=20e-9 nfin=64}
C {lab_pin.sym} 770 470 0 0 {name=l53 lab=bank3}
C {lab_pin.sym} 730 500 0 0 {name=l54 lab=d3}
C {lab_pin.sym} 770 530 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 770 500 0 0 {name=l56 lab=vss}
T {bit 3: 8 unit switches} 790 490 0 0 0.2 0.2 {}
C {capa.sym} 1000 400 0 0 {name=C4 value=\{3.215e-14*cscale\}}
C {lab_pin.sym} 1000 370 0 0 {name=l57 lab=n2}
C {lab_pin.sym} 1000 430 0 0 {name=l58 lab=bank4}
T {bit 4: 16 units} 1040 390 0 0 0.2 0.2 {}
C {nfet.sym} 1000 500 0 0 {name=MS4 spiceprefix=N model=nmos_lvt l=20e-9 nfin=128}
C {lab_pin.sym} 1020 470 0 0 {name=l59 lab=bank4}
C {lab_pin.sym} 980 500 0 0 {name=l60 lab=d4}
C {lab_pin.sym} 1020 530 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 1020 500 0 0 {name=l62 lab=vss}
T {bit 4: 16 unit switches} 1040 490 0 0 0.2 0.2 {}
C {capa.sym} 1250 400 0 0 {name=C5 value=\{6.415e-14*cscale\}}
C {lab_pin.sym} 1250 370 0 0 {name=l63 lab=n2}
C {lab_pin.sym} 1250 430 0 0 {name=l64 lab=bank5}
T {bit 5: 32 units} 1290 390 0 0 0.2 0.2 {}
C {nfet.sym} 1250 500 0 0 {name=MS5 spiceprefix=N model=nmos_lvt l=20e-9 nfin=256}
C {lab_pin.sym} 1270 470 0 0 {name=l65 lab=bank5}
C {lab_pin.sym} 1230 500 0 0 {name=l66 lab=d5}
C {lab_pin.sym} 1270 530 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1270 500 0 0 {name=l68 lab=vss}
T {bit 5: 32 unit switches} 1290 490 0 0 0.2 0.2 {}
C {capa.sym} 1500 400 0 0 {name=C6 value=\{1.282e-13*cscale\}}
C {lab_pin.sym} 1500 370 0 0 {name=l69 lab=n2}
C {lab_pin.sym} 1500 430 0 0 {name=l70 lab=bank6}
T {bit 6: 64 units} 1540 390 0 0 0.2 0.2 {}
C {nfet.sym} 1500 500 0 0 {name=MS6 spiceprefix=N model=nmos_lvt l=20e-9 nfin=512}
C {lab_pin.sym} 1520 470 0 0 {name=l71 lab=bank6}
C {lab_pin.sym} 1480 500 0 0 {name=l72 lab=d6}
C {lab_pin.sym} 1520 530 0 0 {name=l73 lab=vss}
C {lab_pin.sym} 1520 500 0 0 {name=l74 lab=vss}
T {bit 6: 64 unit switches} 1540 490 0 0 0.2 0.2 {}
C {capa.sym} 1750 400 0 0 {name=C7 value=\{2.562e-13*cscale\}}
C {lab_pin.sym} 1750 370 0 0 {name=l75 lab=n2}
C {lab_pin.sym} 1750 430 0 0 {name=l76 lab=bank7}
T {bit 7: 128 units} 1790 390 0 0 0.2 0.2 {}
C {nfet.sym} 1750 500 0 0 {name=MS7 spiceprefix=N model=nmos_lvt l=20e-9 nfin=1024}
C {lab_pin.sym} 1770 470 0 0 {name=l77 lab=bank7}
C {lab_pin.sym} 1730 500 0 0 {name=l78 lab=d7}
C {lab_pin.sym} 1770 530 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1770 500 0 0 {name=l80 lab=vss}
T {bit 7: 128 unit switches} 1790 490 0 0 0.2 0.2 {}
