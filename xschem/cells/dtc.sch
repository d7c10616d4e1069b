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
C {lab_pin.sym} -20 500 0 0 {name=l36 lab=q0}
C {lab_pin.sym} 20 530 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 20 500 0 0 {name=l38 lab=vss}
T {switch fins scale with the capacitor, so every bit has one rc and one parasitic share} 40 490 0 0 0.2 0.2 {}
C {capa.sym} 250 400 0 0 {name=C1 value=\{4.15e-15*cscale\}}
C {lab_pin.sym} 250 370 0 0 {name=l39 lab=n2}
C {lab_pin.sym} 250 430 0 0 {name=l40 lab=bank1}
T {bit 1: 2 units} 290 390 0 0 0.2 0.2 {}
C {nfet.sym} 250 500 0 0 {name=MS1 spiceprefix=N model=nmos_lvt l=20e-9 nfin=16}
C {lab_pin.sym} 270 470 0 0 {name=l41 lab=bank1}
C {lab_pin.sym} 230 500 0 0 {name=l42 lab=q1}
C {lab_pin.sym} 270 530 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 270 500 0 0 {name=l44 lab=vss}
T {bit 1: 2 unit switches} 290 490 0 0 0.2 0.2 {}
C {capa.sym} 500 400 0 0 {name=C2 value=\{8.15e-15*cscale\}}
C {lab_pin.sym} 500 370 0 0 {name=l45 lab=n2}
C {lab_pin.sym} 500 430 0 0 {name=l46 lab=bank2}
T {bit 2: 4 units} 540 390 0 0 0.2 0.2 {}
C {nfet.sym} 500 500 0 0 {name=MS2 spiceprefix=N model=nmos_lvt l=20e-9 nfin=32}
C {lab_pin.sym} 520 470 0 0 {name=l47 lab=bank2}
C {lab_pin.sym} 480 500 0 0 {name=l48 lab=q2}
C {lab_pin.sym} 520 530 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 520 500 0 0 {name=l50 lab=vss}
T {bit 2: 4 unit switches} 540 490 0 0 0.2 0.2 {}
C {capa.sym} 750 400 0 0 {name=C3 value=\{1.615e-14*cscale\}}
C {lab_pin.sym} 750 370 0 0 {name=l51 lab=n2}
C {lab_pin.sym} 750 430 0 0 {name=l52 lab=bank3}
T {bit 3: 8 units} 790 390 0 0 0.2 0.2 {}
C {nfet.sym} 750 500 0 0 {name=MS3 spiceprefix=N model=nmos_lvt l=20e-9 nfin=64}
C {lab_pin.sym} 770 470 0 0 {name=l53 lab=bank3}
C {lab_pin.sym} 730 500 0 0 {name=l54 lab=q3}
C {lab_pin.sym} 770 530 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 770 500 0 0 {name=l56 lab=vss}
T {bit 3: 8 unit switches} 790 490 0 0 0.2 0.2 {}
C {capa.sym} 1000 400 0 0 {name=C4 value=\{3.215e-14*cscale\}}
C {lab_pin.sym} 1000 370 0 0 {name=l57 lab=n2}
C {lab_pin.sym} 1000 430 0 0 {name=l58 lab=bank4}
T {bit 4: 16 units} 1040 390 0 0 0.2 0.2 {}
C {nfet.sym} 1000 500 0 0 {name=MS4 spiceprefix=N model=nmos_lvt l=20e-9 nfin=128}
C {lab_pin.sym} 1020 470 0 0 {name=l59 lab=bank4}
C {lab_pin.sym} 980 500 0 0 {name=l60 lab=q4}
C {lab_pin.sym} 1020 530 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 1020 500 0 0 {name=l62 lab=vss}
T {bit 4: 16 unit switches} 1040 490 0 0 0.2 0.2 {}
C {capa.sym} 1250 400 0 0 {name=C5 value=\{6.415e-14*cscale\}}
C {lab_pin.sym} 1250 370 0 0 {name=l63 lab=n2}
C {lab_pin.sym} 1250 430 0 0 {name=l64 lab=bank5}
T {bit 5: 32 units} 1290 390 0 0 0.2 0.2 {}
C {nfet.sym} 1250 500 0 0 {name=MS5 spiceprefix=N model=nmos_lvt l=20e-9 nfin=256}
C {lab_pin.sym} 1270 470 0 0 {name=l65 lab=bank5}
C {lab_pin.sym} 1230 500 0 0 {name=l66 lab=q5}
C {lab_pin.sym} 1270 530 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1270 500 0 0 {name=l68 lab=vss}
T {bit 5: 32 unit switches} 1290 490 0 0 0.2 0.2 {}
C {capa.sym} 1500 400 0 0 {name=C6 value=\{1.282e-13*cscale\}}
C {lab_pin.sym} 1500 370 0 0 {name=l69 lab=n2}
C {lab_pin.sym} 1500 430 0 0 {name=l70 lab=bank6}
T {bit 6: 64 units} 1540 390 0 0 0.2 0.2 {}
C {nfet.sym} 1500 500 0 0 {name=MS6 spiceprefix=N model=nmos_lvt l=20e-9 nfin=512}
C {lab_pin.sym} 1520 470 0 0 {name=l71 lab=bank6}
C {lab_pin.sym} 1480 500 0 0 {name=l72 lab=q6}
C {lab_pin.sym} 1520 530 0 0 {name=l73 lab=vss}
C {lab_pin.sym} 1520 500 0 0 {name=l74 lab=vss}
T {bit 6: 64 unit switches} 1540 490 0 0 0.2 0.2 {}
C {capa.sym} 1750 400 0 0 {name=C7 value=\{2.562e-13*cscale\}}
C {lab_pin.sym} 1750 370 0 0 {name=l75 lab=n2}
C {lab_pin.sym} 1750 430 0 0 {name=l76 lab=bank7}
T {bit 7: 128 units} 1790 390 0 0 0.2 0.2 {}
C {nfet.sym} 1750 500 0 0 {name=MS7 spiceprefix=N model=nmos_lvt l=20e-9 nfin=1024}
C {lab_pin.sym} 1770 470 0 0 {name=l77 lab=bank7}
C {lab_pin.sym} 1730 500 0 0 {name=l78 lab=q7}
C {lab_pin.sym} 1770 530 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1770 500 0 0 {name=l80 lab=vss}
T {bit 7: 128 unit switches} 1790 490 0 0 0.2 0.2 {}
C {nfet.sym} 1400 0 0 0 {name=MLN0 spiceprefix=N model=nmos_lvt l=20e-9 nfin=2}
C {lab_pin.sym} 1420 -30 0 1 {name=lMLN0_0 lab=d0}
C {lab_pin.sym} 1380 0 0 0 {name=lMLN0_1 lab=n1}
C {lab_pin.sym} 1420 30 0 1 {name=lMLN0_2 lab=x0}
C {lab_pin.sym} 1420 0 0 1 {name=lMLN0_3 lab=vss}
T {code latch, open while in is low: the code may only move while the loaded node rests at vss} 1440 -10 0 0 0.2 0.2 {}
C {pfet.sym} 1600 0 0 0 {name=MLP0 spiceprefix=N model=pmos_lvt l=20e-9 nfin=2}
C {lab_pin.sym} 1620 -30 0 1 {name=lMLP0_0 lab=d0}
C {lab_pin.sym} 1580 0 0 0 {name=lMLP0_1 lab=in}
C {lab_pin.sym} 1620 30 0 1 {name=lMLP0_2 lab=x0}
C {lab_pin.sym} 1620 0 0 1 {name=lMLP0_3 lab=vdd}
C {pfet.sym} 1800 0 0 0 {name=MLA0 spiceprefix=N model=pmos_lvt l=20e-9 nfin=2}
C {lab_pin.sym} 1820 -30 0 1 {name=lMLA0_0 lab=y0}
C {lab_pin.sym} 1780 0 0 0 {name=lMLA0_1 lab=x0}
C {lab_pin.sym} 1820 30 0 1 {name=lMLA0_2 lab=vdd}
C {lab_pin.sym} 1820 0 0 1 {name=lMLA0_3 lab=vdd}
T {x holds by its own charge for the 2 ns high phase} 1840 -10 0 0 0.2 0.2 {}
C {nfet.sym} 1800 150 0 0 {name=MLB0 spiceprefix=N model=nmos_lvt l=20e-9 nfin=2}
C {lab_pin.sym} 1820 120 0 1 {name=lMLB0_0 lab=y0}
C {lab_pin.sym} 1780 150 0 0 {name=lMLB0_1 lab=x0}
C {lab_pin.sym} 1820 180 0 1 {name=lMLB0_2 lab=vss}
C {lab_pin.sym} 1820 150 0 1 {name=lMLB0_3 lab=vss}
C {pfet.sym} 2100 0 0 0 {name=MLC0 spiceprefix=N model=pmos_lvt l=20e-9 nfin=2}
C {lab_pin.sym} 2120 -30 0 1 {name=lMLC0_0 lab=q0}
C {lab_pin.sym} 2080 0 0 0 {name=lMLC0_1 lab=y0}
C {lab_pin.sym} 2120 30 0 1 {name=lMLC0_2 lab=vdd}
C {lab_pin.sym} 2120 0 0 1 {name=lMLC0_3 lab=vdd}
T {switch gate driver, scaled with the switch so its gate settles within the low phase} 2140 -10 0 0 0.2 0.2 {}
C {nfet.sym} 2100 150 0 0 {name=MLD0 spiceprefix=N model=nmos_lvt l=20e-9 nfin=2}
C {lab_pin.sym} 2120 120 0 1 {name=lMLD0_0 lab=q0}
C {lab_pin.sym} 2080 150 0 0 {name=lMLD0_1 lab=y0}
C {lab_pin.sym} 2120 180 0 1 {name=lMLD0_2 lab=vss}
C {lab_pin.sym} 2120 150 0 1 {name=lMLD0_3 lab=vss}
C {nfet.sym} 1400 400 0 0 {name=MLN1 spiceprefix=N model=nmos_lvt l=20e-9 nfin=2}
C {lab_pin.sym} 1420 370 0 1 {name=lMLN1_0 lab=d1}
C {lab_pin.sym} 1380 400 0 0 {name=lMLN1_1 lab=n1}
C {lab_pin.sym} 1420 430 0 1 {name=lMLN1_2 lab=x1}
C {lab_pin.sym} 1420 400 0 1 {name=lMLN1_3 lab=vss}
C {pfet.sym} 1600 400 0 0 {name=MLP1 spiceprefix=N model=pmos_lvt l=20e-9 nfin=2}
C {lab_pin.sym} 1620 370 0 1 {name=lMLP1_0 lab=d1}
C {lab_pin.sym} 1580 400 0 0 {name=lMLP1_1 lab=in}
C {lab_pin.sym} 1620 430 0 1 {name=lMLP1_2 lab=x1}
C {lab_pin.sym} 1620 400 0 1 {name=lMLP1_3 lab=vdd}
C {pfet.sym} 1800 400 0 0 {name=MLA1 spiceprefix=N model=pmos_lvt l=20e-9 nfin=2}
C {lab_pin.sym} 1820 370 0 1 {name=lMLA1_0 lab=y1}
C {lab_pin.sym} 1780 400 0 0 {name=lMLA1_1 lab=x1}
C {lab_pin.sym} 1820 430 0 1 {name=lMLA1_2 lab=vdd}
C {lab_pin.sym} 1820 400 0 1 {name=lMLA1_3 lab=vdd}
C {nfet.sym} 1800 550 0 0 {name=MLB1 spiceprefix=N model=nmos_lvt l=20e-9 nfin=2}
C {lab_pin.sym} 1820 520 0 1 {name=lMLB1_0 lab=y1}
C {lab_pin.sym} 1780 550 0 0 {name=lMLB1_1 lab=x1}
C {lab_pin.sym} 1820 580 0 1 {name=lMLB1_2 lab=vss}
C {lab_pin.sym} 1820 550 0 1 {name=lMLB1_3 lab=vss}
C {pfet.sym} 2100 400 0 0 {name=MLC1 spiceprefix=N model=pmos_lvt l=20e-9 nfin=2}
C {lab_pin.sym} 2120 370 0 1 {name=lMLC1_0 lab=q1}
C {lab_pin.sym} 2080 400 0 0 {name=lMLC1_1 lab=y1}
C {lab_pin.sym} 2120 430 0 1 {name=lMLC1_2 lab=vdd}
C {lab_pin.sym} 2120 400 0 1 {name=lMLC1_3 lab=vdd}
C {nfet.sym} 2100 550 0 0 {name=MLD1 spiceprefix=N model=nmos_lvt l=20e-9 nfin=2}
C {lab_pin.sym} 2120 520 0 1 {name=lMLD1_0 lab=q1}
C {lab_pin.sym} 2080 550 0 0 {name=lMLD1_1 lab=y1}
C {lab_pin.sym} 2120 580 0 1 {name=lMLD1_2 lab=vss}
C {lab_pin.sym} 2120 550 0 1 {name=lMLD1_3 lab=vss}
C {nfet.sym} 1400 800 0 0 {name=MLN2 spiceprefix=N model=nmos_lvt l=20e-9 nfin=2}
C {lab_pin.sym} 1420 770 0 1 {name=lMLN2_0 lab=d2}
C {lab_pin.sym} 1380 800 0 0 {name=lMLN2_1 lab=n1}
C {lab_pin.sym} 1420 830 0 1 {name=lMLN2_2 lab=x2}
C {lab_pin.sym} 1420 800 0 1 {name=lMLN2_3 lab=vss}
C {pfet.sym} 1600 800 0 0 {name=MLP2 spiceprefix=N model=pmos_lvt l=20e-9 nfin=2}
C {lab_pin.sym} 1620 770 0 1 {name=lMLP2_0 lab=d2}
C {lab_pin.sym} 1580 800 0 0 {name=lMLP2_1 lab=in}
C {lab_pin.sym} 1620 830 0 1 {name=lMLP2_2 lab=x2}
C {lab_pin.sym} 1620 800 0 1 {name=lMLP2_3 lab=vdd}
C {pfet.sym} 1800 800 0 0 {name=MLA2 spiceprefix=N model=pmos_lvt l=20e-9 nfin=2}
C {lab_pin.sym} 1820 770 0 1 {name=lMLA2_0 lab=y2}
C {lab_pin.sym} 1780 800 0 0 {name=lMLA2_1 lab=x2}
C {lab_pin.sym} 1820 830 0 1 {name=lMLA2_2 lab=vdd}
C {lab_pin.sym} 1820 800 0 1 {name=lMLA2_3 lab=vdd}
C {nfet.sym} 1800 950 0 0 {name=MLB2 spiceprefix=N model=nmos_lvt l=20e-9 nfin=2}
C {lab_pin.sym} 1820 920 0 1 {name=lMLB2_0 lab=y2}
C {lab_pin.sym} 1780 950 0 0 {name=lMLB2_1 lab=x2}
C {lab_pin.sym} 1820 980 0 1 {name=lMLB2_2 lab=vss}
C {lab_pin.sym} 1820 950 0 1 {name=lMLB2_3 lab=vss}
C {pfet.sym} 2100 800 0 0 {name=MLC2 spiceprefix=N model=pmos_lvt l=20e-9 nfin=2}
C {lab_pin.sym} 2120 770 0 1 {name=lMLC2_0 lab=q2}
C {lab_pin.sym} 2080 800 0 0 {name=lMLC2_1 lab=y2}
C {lab_pin.sym} 2120 830 0 1 {name=lMLC2_2 lab=vdd}
C {lab_pin.sym} 2120 800 0 1 {name=lMLC2_3 lab=vdd}
C {nfet.sym} 2100 950 0 0 {name=MLD2 spiceprefix=N model=nmos_lvt l=20e-9 nfin=2}
C {lab_pin.sym} 2120 920 0 1 {name=lMLD2_0 lab=q2}
C {lab_pin.sym} 2080 950 0 0 {name=lMLD2_1 lab=y2}
C {lab_pin.sym} 2120 980 0 1 {name=lMLD2_2 lab=vss}
C {lab_pin.sym} 2120 950 0 1 {name=lMLD2_3 lab=vss}
C {nfet.sym} 1400 1200 0 0 {name=MLN3 spiceprefix=N model=nmos_lvt l=20e-9 nfin=2}
C {lab_pin.sym} 1420 1170 0 1 {name=lMLN3_0 lab=d3}
C {lab_pin.sym} 1380 1200 0 0 {name=lMLN3_1 lab=n1}
C {lab_pin.sym} 1420 1230 0 1 {name=lMLN3_2 lab=x3}
C {lab_pin.sym} 1420 1200 0 1 {name=lMLN3_3 lab=vss}
C {pfet.sym} 1600 1200 0 0 {name=MLP3 spiceprefix=N model=pmos_lvt l=20e-9 nfin=2}
C {lab_pin.sym} 1620 1170 0 1 {name=lMLP3_0 lab=d3}
C {lab_pin.sym} 1580 1200 0 0 {name=lMLP3_1 lab=in}
C {lab_pin.sym} 1620 1230 0 1 {name=lMLP3_2 lab=x3}
C {lab_pin.sym} 1620 1200 0 1 {name=lMLP3_3 lab=vdd}
C {pfet.sym} 1800 1200 0 0 {name=MLA3 spiceprefix=N model=pmos_lvt l=20e-9 nfin=2}
C {lab_pin.sym} 1820 1170 0 1 {name=lMLA3_0 lab=y3}
C {lab_pin.sym} 1780 1200 0 0 {name=lMLA3_1 lab=x3}
C {lab_pin.sym} 1820 1230 0 1 {name=lMLA3_2 lab=vdd}
C {lab_pin.sym} 1820 1200 0 1 {name=lMLA3_3 lab=vdd}
C {nfet.sym} 1800 1350 0 0 {name=MLB3 spiceprefix=N model=nmos_lvt l=20e-9 nfin=2}
C {lab_pin.sym} 1820 1320 0 1 {name=lMLB3_0 lab=y3}
C {lab_pin.sym} 1780 1350 0 0 {name=lMLB3_1 lab=x3}
C {lab_pin.sym} 1820 1380 0 1 {name=lMLB3_2 lab=vss}
C {lab_pin.sym} 1820 1350 0 1 {name=lMLB3_3 lab=vss}
C {pfet.sym} 2100 1200 0 0 {name=MLC3 spiceprefix=N model=pmos_lvt l=20e-9 nfin=2}
C {lab_pin.sym} 2120 1170 0 1 {name=lMLC3_0 lab=q3}
C {lab_pin.sym} 2080 1200 0 0 {name=lMLC3_1 lab=y3}
C {lab_pin.sym} 2120 1230 0 1 {name=lMLC3_2 lab=vdd}
C {lab_pin.sym} 2120 1200 0 1 {name=lMLC3_3 lab=vdd}
C {nfet.sym} 2100 1350 0 0 {name=MLD3 spiceprefix=N model=nmos_lvt l=20e-9 nfin=2}
C {lab_pin.sym} 2120 1320 0 1 {name=lMLD3_0 lab=q3}
C {lab_pin.sym} 2080 1350 0 0 {name=lMLD3_1 lab=y3}
C {lab_pin.sym} 2120 1380 0 1 {name=lMLD3_2 lab=vss}
C {lab_pin.sym} 2120 1350 0 1 {name=lMLD3_3 lab=vss}
C {nfet.sym} 1400 1600 0 0 {name=MLN4 spiceprefix=N model=nmos_lvt l=20e-9 nfin=2}
C {lab_pin.sym} 1420 1570 0 1 {name=lMLN4_0 lab=d4}
C {lab_pin.sym} 1380 1600 0 0 {name=lMLN4_1 lab=n1}
C {lab_pin.sym} 1420 1630 0 1 {name=lMLN4_2 lab=x4}
C {lab_pin.sym} 1420 1600 0 1 {name=lMLN4_3 lab=vss}
C {pfet.sym} 1600 1600 0 0 {name=MLP4 spiceprefix=N model=pmos_lvt l=20e-9 nfin=2}
C {lab_pin.sym} 1620 1570 0 1 {name=lMLP4_0 lab=d4}
C {lab_pin.sym} 1580 1600 0 0 {name=lMLP4_1 lab=in}
C {lab_pin.sym} 1620 1630 0 1 {name=lMLP4_2 lab=x4}
C {lab_pin.sym} 1620 1600 0 1 {name=lMLP4_3 lab=vdd}
C {pfet.sym} 1800 1600 0 0 {name=MLA4 spiceprefix=N model=pmos_lvt l=20e-9 nfin=2}
C {lab_pin.sym} 1820 1570 0 1 {name=lMLA4_0 lab=y4}
C {lab_pin.sym} 1780 1600 0 0 {name=lMLA4_1 lab=x4}
C {lab_pin.sym} 1820 1630 0 1 {name=lMLA4_2 lab=vdd}
C {lab_pin.sym} 1820 1600 0 1 {name=lMLA4_3 lab=vdd}
C {nfet.sym} 1800 1750 0 0 {name=MLB4 spiceprefix=N model=nmos_lvt l=20e-9 nfin=2}
C {lab_pin.sym} 1820 1720 0 1 {name=lMLB4_0 lab=y4}
C {lab_pin.sym} 1780 1750 0 0 {name=lMLB4_1 lab=x4}
C {lab_pin.sym} 1820 1780 0 1 {name=lMLB4_2 lab=vss}
C {lab_pin.sym} 1820 1750 0 1 {name=lMLB4_3 lab=vss}
C {pfet.sym} 2100 1600 0 0 {name=MLC4 spiceprefix=N model=pmos_lvt l=20e-9 nfin=4}
C {lab_pin.sym} 2120 1570 0 1 {name=lMLC4_0 lab=q4}
C {lab_pin.sym} 2080 1600 0 0 {name=lMLC4_1 lab=y4}
C {lab_pin.sym} 2120 1630 0 1 {name=lMLC4_2 lab=vdd}
C {lab_pin.sym} 2120 1600 0 1 {name=lMLC4_3 lab=vdd}
C {nfet.sym} 2100 1750 0 0 {name=MLD4 spiceprefix=N model=nmos_lvt l=20e-9 nfin=4}
C {lab_pin.sym} 2120 1720 0 1 {name=lMLD4_0 lab=q4}
C {lab_pin.sym} 2080 1750 0 0 {name=lMLD4_1 lab=y4}
C {lab_pin.sym} 2120 1780 0 1 {name=lMLD4_2 lab=vss}
C {lab_pin.sym} 2120 1750 0 1 {name=lMLD4_3 lab=vss}
C {nfet.sym} 1400 2000 0 0 {name=MLN5 spiceprefix=N model=nmos_lvt l=20e-9 nfin=2}
C {lab_pin.sym} 1420 1970 0 1 {name=lMLN5_0 lab=d5}
C {lab_pin.sym} 1380 2000 0 0 {name=lMLN5_1 lab=n1}
C {lab_pin.sym} 1420 2030 0 1 {name=lMLN5_2 lab=x5}
C {lab_pin.sym} 1420 2000 0 1 {name=lMLN5_3 lab=vss}
C {pfet.sym} 1600 2000 0 0 {name=MLP5 spiceprefix=N model=pmos_lvt l=20e-9 nfin=2}
C {lab_pin.sym} 1620 1970 0 1 {name=lMLP5_0 lab=d5}
C {lab_pin.sym} 1580 2000 0 0 {name=lMLP5_1 lab=in}
C {lab_pin.sym} 1620 2030 0 1 {name=lMLP5_2 lab=x5}
C {lab_pin.sym} 1620 2000 0 1 {name=lMLP5_3 lab=vdd}
C {pfet.sym} 1800 2000 0 0 {name=MLA5 spiceprefix=N model=pmos_lvt l=20e-9 nfin=2}
C {lab_pin.sym} 1820 1970 0 1 {name=lMLA5_0 lab=y5}
C {lab_pin.sym} 1780 2000 0 0 {name=lMLA5_1 lab=x5}
C {lab_pin.sym} 1820 2030 0 1 {name=lMLA5_2 lab=vdd}
C {lab_pin.sym} 1820 2000 0 1 {name=lMLA5_3 lab=vdd}
C {nfet.sym} 1800 2150 0 0 {name=MLB5 spiceprefix=N model=nmos_lvt l=20e-9 nfin=2}
C {lab_pin.sym} 1820 2120 0 1 {name=lMLB5_0 lab=y5}
C {lab_pin.sym} 1780 2150 0 0 {name=lMLB5_1 lab=x5}
C {lab_pin.sym} 1820 2180 0 1 {name=lMLB5_2 lab=vss}
C {lab_pin.sym} 1820 2150 0 1 {name=lMLB5_3 lab=vss}
C {pfet.sym} 2100 2000 0 0 {name=MLC5 spiceprefix=N model=pmos_lvt l=20e-9 nfin=8}
C {lab_pin.sym} 2120 1970 0 1 {name=lMLC5_0 lab=q5}
C {lab_pin.sym} 2080 2000 0 0 {name=lMLC5_1 lab=y5}
C {lab_pin.sym} 2120 2030 0 1 {name=lMLC5_2 lab=vdd}
C {lab_pin.sym} 2120 2000 0 1 {name=lMLC5_3 lab=vdd}
C {nfet.sym} 2100 2150 0 0 {name=MLD5 spiceprefix=N model=nmos_lvt l=20e-9 nfin=8}
C {lab_pin.sym} 2120 2120 0 1 {name=lMLD5_0 lab=q5}
C {lab_pin.sym} 2080 2150 0 0 {name=lMLD5_1 lab=y5}
C {lab_pin.sym} 2120 2180 0 1 {name=lMLD5_2 lab=vss}
C {lab_pin.sym} 2120 2150 0 1 {name=lMLD5_3 lab=vss}
C {nfet.sym} 1400 2400 0 0 {name=MLN6 spiceprefix=N model=nmos_lvt l=20e-9 nfin=2}
C {lab_pin.sym} 1420 2370 0 1 {name=lMLN6_0 lab=d6}
C {lab_pin.sym} 1380 2400 0 0 {name=lMLN6_1 lab=n1}
C {lab_pin.sym} 1420 2430 0 1 {name=lMLN6_2 lab=x6}
C {lab_pin.sym} 1420 2400 0 1 {name=lMLN6_3 lab=vss}
C {pfet.sym} 1600 2400 0 0 {name=MLP6 spiceprefix=N model=pmos_lvt l=20e-9 nfin=2}
C {lab_pin.sym} 1620 2370 0 1 {name=lMLP6_0 lab=d6}
C {lab_pin.sym} 1580 2400 0 0 {name=lMLP6_1 lab=in}
C {lab_pin.sym} 1620 2430 0 1 {name=lMLP6_2 lab=x6}
C {lab_pin.sym} 1620 2400 0 1 {name=lMLP6_3 lab=vdd}
C {pfet.sym} 1800 2400 0 0 {name=MLA6 spiceprefix=N model=pmos_lvt l=20e-9 nfin=2}
C {lab_pin.sym} 1820 2370 0 1 {name=lMLA6_0 lab=y6}
C {lab_pin.sym} 1780 2400 0 0 {name=lMLA6_1 lab=x6}
C {lab_pin.sym} 1820 2430 0 1 {name=lMLA6_2 lab=vdd}
C {lab_pin.sym} 1820 2400 0 1 {name=lMLA6_3 lab=vdd}
C {nfet.sym} 1800 2550 0 0 {name=MLB6 spiceprefix=N model=nmos_lvt l=20e-9 nfin=2}
C {lab_pin.sym} 1820 2520 0 1 {name=lMLB6_0 lab=y6}
C {lab_pin.sym} 1780 2550 0 0 {name=lMLB6_1 lab=x6}
C {lab_pin.sym} 1820 2580 0 1 {name=lMLB6_2 lab=vss}
C {lab_pin.sym} 1820 2550 0 1 {name=lMLB6_3 lab=vss}
C {pfet.sym} 2100 2400 0 0 {name=MLC6 spiceprefix=N model=pmos_lvt l=20e-9 nfin=16}
C {lab_pin.sym} 2120 2370 0 1 {name=lMLC6_0 lab=q6}
C {lab_pin.sym} 2080 2400 0 0 {name=lMLC6_1 lab=y6}
C {lab_pin.sym} 2120 2430 0 1 {name=lMLC6_2 lab=vdd}
C {lab_pin.sym} 2120 2400 0 1 {name=lMLC6_3 lab=vdd}
C {nfet.sym} 2100 2550 0 0 {name=MLD6 spiceprefix=N model=nmos_lvt l=20e-9 nfin=16}
C {lab_pin.sym} 2120 2520 0 1 {name=lMLD6_0 lab=q6}
C {lab_pin.sym} 2080 2550 0 0 {name=lMLD6_1 lab=y6}
C {lab_pin.sym} 2120 2580 0 1 {name=lMLD6_2 lab=vss}
C {lab_pin.sym} 2120 2550 0 1 {name=lMLD6_3 lab=vss}
C {nfet.sym} 1400 2800 0 0 {name=MLN7 spiceprefix=N model=nmos_lvt l=20e-9 nfin=2}
C {lab_pin.sym} 1420 2770 0 1 {name=lMLN7_0 lab=d7}
C {lab_pin.sym} 1380 2800 0 0 {name=lMLN7_1 lab=n1}
C {lab_pin.sym} 1420 2830 0 1 {name=lMLN7_2 lab=x7}
C {lab_pin.sym} 1420 2800 0 1 {name=lMLN7_3 lab=vss}
C {pfet.sym} 1600 2800 0 0 {name=MLP7 spiceprefix=N model=pmos_lvt l=20e-9 nfin=2}
C {lab_pin.sym} 1620 2770 0 1 {name=lMLP7_0 lab=d7}
C {lab_pin.sym} 1580 2800 0 0 {name=lMLP7_1 lab=in}
C {lab_pin.sym} 1620 2830 0 1 {name=lMLP7_2 lab=x7}
C {lab_pin.sym} 1620 2800 0 1 {name=lMLP7_3 lab=vdd}
C {pfet.sym} 1800 2800 0 0 {name=MLA7 spiceprefix=N model=pmos_lvt l=20e-9 nfin=2}
C {lab_pin.sym} 1820 2770 0 1 {name=lMLA7_0 lab=y7}
C {lab_pin.sym} 1780 2800 0 0 {name=lMLA7_1 lab=x7}
C {lab_pin.sym} 1820 2830 0 1 {name=lMLA7_2 lab=vdd}
C {lab_pin.sym} 1820 2800 0 1 {name=lMLA7_3 lab=vdd}
C {nfet.sym} 1800 2950 0 0 {name=MLB7 spiceprefix=N model=nmos_lvt l=20e-9 nfin=2}
C {lab_pin.sym} 1820 2920 0 1 {name=lMLB7_0 lab=y7}
C {lab_pin.sym} 1780 2950 0 0 {name=lMLB7_1 lab=x7}
C {lab_pin.sym} 1820 2980 0 1 {name=lMLB7_2 lab=vss}
C {lab_pin.sym} 1820 2950 0 1 {name=lMLB7_3 lab=vss}
C {pfet.sym} 2100 2800 0 0 {name=MLC7 spiceprefix=N model=pmos_lvt l=20e-9 nfin=32}
C {lab_pin.sym} 2120 2770 0 1 {name=lMLC7_0 lab=q7}
C {lab_pin.sym} 2080 2800 0 0 {name=lMLC7_1 lab=y7}
C {lab_pin.sym} 2120 2830 0 1 {name=lMLC7_2 lab=vdd}
C {lab_pin.sym} 2120 2800 0 1 {name=lMLC7_3 lab=vdd}
C {nfet.sym} 2100 2950 0 0 {name=MLD7 spiceprefix=N model=nmos_lvt l=20e-9 nfin=32}
C {lab_pin.sym} 2120 2920 0 1 {name=lMLD7_0 lab=q7}
C {lab_pin.sym} 2080 2950 0 0 {name=lMLD7_1 lab=y7}
C {lab_pin.sym} 2120 2980 0 1 {name=lMLD7_2 lab=vss}
C {lab_pin.sym} 2120 2950 0 1 {name=lMLD7_3 lab=vss}
