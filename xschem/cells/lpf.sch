v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {C2 from vc: ripple filter, sets the third pole} 60 -200 0 0 0.2 0.2 {}
T {R: zero with C1, sets the loop phase margin} 220 -200 0 0 0.2 0.2 {}
T {C1 on c1top: integrating capacitor} 380 -200 0 0 0.2 0.2 {}
T {ideal R and C, since the kit has no passive models} 60 -60 0 0 0.2 0.2 {}
C {iopin.sym} -100 -200 0 0 {name=p1 lab=vc}
C {iopin.sym} -100 -160 0 0 {name=p2 lab=c1top}
C {iopin.sym} -100 -120 0 0 {name=p3 lab=vss}
C {capa.sym} 40 -150 0 0 {name=C2 value=\{16e-12*cscale\}}
C {lab_pin.sym} 40 -180 0 0 {name=l1 lab=vc}
C {lab_pin.sym} 40 -120 0 0 {name=l2 lab=vss}
C {res.sym} 200 -150 0 0 {name=R1 value=\{500*rscale\}}
C {lab_pin.sym} 200 -180 0 0 {name=l3 lab=vc}
C {lab_pin.sym} 200 -120 0 0 {name=l4 lab=c1top}
C {capa.sym} 360 -150 0 0 {name=C1 value=\{400e-12*cscale\}}
C {lab_pin.sym} 360 -180 0 0 {name=l5 lab=c1top}
C {lab_pin.sym} 360 -120 0 0 {name=l6 lab=vss}
