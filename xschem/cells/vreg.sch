v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=vc}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vdd_ring}
C {ipin.sym} -400 80 0 0 {name=p3 lab=nbias}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vss}
C {nfet.sym} 0 0 0 0 {name=MT0 spiceprefix=N model=nmos_lvt l=40e-9 nfin=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=nbias}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {tail: four mirror units of nbias} 30 45 0 0 0.15 0.15 {}
C {nfet.sym} 300 0 0 0 {name=MT1 spiceprefix=N model=nmos_lvt l=40e-9 nfin=1}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=tail}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=nbias}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vss}
C {nfet.sym} 600 0 0 0 {name=MT2 spiceprefix=N model=nmos_lvt l=40e-9 nfin=1}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=tail}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=nbias}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vss}
C {nfet.sym} 900 0 0 0 {name=MT3 spiceprefix=N model=nmos_lvt l=40e-9 nfin=1}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=tail}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=nbias}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=vss}
C {nfet.sym} 1200 0 0 0 {name=MN1 spiceprefix=N model=nmos_slvt l=40e-9 nfin=8}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=dio}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=vdd_ring}
C {lab_pin.sym} 1220 30 0 0 {name=l19 lab=tail}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=vss}
T {input pair, slvt to keep the tail alive at the low end of vc; longer l loses headroom} 1230 45 0 0 0.15 0.15 {}
C {nfet.sym} 1500 0 0 0 {name=MN2 spiceprefix=N model=nmos_slvt l=40e-9 nfin=8}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 lab=gate}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=vc}
C {lab_pin.sym} 1520 30 0 0 {name=l23 lab=tail}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=vss}
C {pfet.sym} 1800 0 0 0 {name=MP1 spiceprefix=N model=pmos_slvt l=40e-9 nfin=4}
C {lab_pin.sym} 1820 -30 0 0 {name=l25 lab=dio}
C {lab_pin.sym} 1780 0 0 0 {name=l26 lab=dio}
C {lab_pin.sym} 1820 30 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1820 0 0 0 {name=l28 lab=vdd}
T {mirror load, slvt for headroom at 0.665 V} 1830 45 0 0 0.15 0.15 {}
C {pfet.sym} 2100 0 0 0 {name=MP2 spiceprefix=N model=pmos_slvt l=40e-9 nfin=4}
C {lab_pin.sym} 2120 -30 0 0 {name=l29 lab=gate}
C {lab_pin.sym} 2080 0 0 0 {name=l30 lab=dio}
C {lab_pin.sym} 2120 30 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 2120 0 0 0 {name=l32 lab=vdd}
C {pfet.sym} 0 300 0 0 {name=MPASS spiceprefix=N model=pmos_lvt l=20e-9 nfin=2400}
C {lab_pin.sym} 20 270 0 0 {name=l33 lab=vdd_ring}
C {lab_pin.sym} -20 300 0 0 {name=l34 lab=gate}
C {lab_pin.sym} 20 330 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 20 300 0 0 {name=l36 lab=vdd}
T {pass, lvt: an slvt pass leaks past the ring current at the bottom of the window when hot} 30 345 0 0 0.15 0.15 {}
C {capa.sym} 300 300 0 0 {name=CG value=\{0.3e-12*cscale\}}
C {lab_pin.sym} 300 270 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 300 330 0 0 {name=l38 lab=gate}
T {dominant pole at the pass gate, tied to vdd for supply rejection} 330 345 0 0 0.15 0.15 {}
C {capa.sym} 600 300 0 0 {name=CD value=\{20e-12*cscale\}}
C {lab_pin.sym} 600 270 0 0 {name=l39 lab=vdd_ring}
C {lab_pin.sym} 600 330 0 0 {name=l40 lab=vss}
T {ring decoupling: output pole above the 130 MHz loop} 630 345 0 0 0.15 0.15 {}
