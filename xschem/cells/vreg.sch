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
C {nfet.sym} 0 0 0 0 {name=MT0 spiceprefix=N model=nmos_lvt l=40e-9 nfin=288}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=nbias}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {tail: 144 times the bias diode, about 1.25 mA, for 2 nV/rtHz at 125 C} 30 45 0 0 0.15 0.15 {}
C {nfet.sym} 1200 0 0 0 {name=MN1 spiceprefix=N model=nmos_slvt l=40e-9 nfin=1200}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=dio}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=vdd_ring}
C {lab_pin.sym} 1220 30 0 0 {name=l19 lab=tail}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=vss}
T {input pair, slvt in weak inversion for gm; wider pairs stalled the operating point at the cold corners} 1230 45 0 0 0.15 0.15 {}
C {nfet.sym} 1500 0 0 0 {name=MN2 spiceprefix=N model=nmos_slvt l=40e-9 nfin=1200}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 lab=gate}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=vc}
C {lab_pin.sym} 1520 30 0 0 {name=l23 lab=tail}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=vss}
C {pfet.sym} 1800 0 0 0 {name=MP1 spiceprefix=N model=pmos_slvt l=40e-9 nfin=1728}
C {lab_pin.sym} 1820 -30 0 0 {name=l25 lab=dio}
C {lab_pin.sym} 1780 0 0 0 {name=l26 lab=dio}
C {lab_pin.sym} 1820 30 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1820 0 0 0 {name=l28 lab=vdd}
T {mirror load at the pass device's vsg, so dio and gate balance} 1830 45 0 0 0.15 0.15 {}
C {pfet.sym} 2100 0 0 0 {name=MP2 spiceprefix=N model=pmos_slvt l=40e-9 nfin=1728}
C {lab_pin.sym} 2120 -30 0 0 {name=l29 lab=gate}
C {lab_pin.sym} 2080 0 0 0 {name=l30 lab=dio}
C {lab_pin.sym} 2120 30 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 2120 0 0 0 {name=l32 lab=vdd}
C {pfet.sym} 0 300 0 0 {name=MPASS spiceprefix=N model=pmos_lvt l=20e-9 nfin=3600}
C {lab_pin.sym} 20 270 0 0 {name=l33 lab=vdd_ring}
C {lab_pin.sym} -20 300 0 0 {name=l34 lab=gate}
C {lab_pin.sym} 20 330 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 20 300 0 0 {name=l36 lab=vdd}
T {pass, lvt: an slvt pass leaks past the ring current at the bottom of the window when hot; 3600 fins, since the gate cannot fall below the tail node at the top of the window} 30 345 0 0 0.15 0.15 {}
C {capa.sym} 300 300 0 0 {name=CG value=\{64e-12*cscale\}}
C {lab_pin.sym} 300 270 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 300 330 0 0 {name=l38 lab=gate}
T {dominant pole at the pass gate, tied to vdd for supply rejection; sized with the pair's gm for 60 deg} 330 345 0 0 0.15 0.15 {}
C {capa.sym} 600 300 0 0 {name=CD value=\{20e-12*cscale\}}
C {lab_pin.sym} 600 270 0 0 {name=l39 lab=vdd_ring}
C {lab_pin.sym} 600 330 0 0 {name=l40 lab=vss}
T {ring decoupling: second pole, with the ring's own conductance, near 100 MHz at the slow corner} 630 345 0 0 0.15 0.15 {}
