v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=in}
C {opin.sym} -400 40 0 0 {name=p2 lab=out}
C {iopin.sym} -400 80 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vss}
C {capa.sym} 0 0 0 0 {name=CC value=\{20e-15*cscale\}}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=in}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=x}
T {coupling: 20x the first gate, little swing lost} 30 45 0 0 0.15 0.15 {}
C {res.sym} 300 0 0 0 {name=RF value=\{100e3*rscale\}}
C {lab_pin.sym} 300 -30 0 0 {name=l3 lab=mid}
C {lab_pin.sym} 300 30 0 0 {name=l4 lab=x}
T {self bias at the trip point, slow against a 250 ps cycle} 330 45 0 0 0.15 0.15 {}
C {pfet.sym} 600 0 0 0 {name=MP1 spiceprefix=N model=pmos_lvt l=20e-9 nfin=6}
C {lab_pin.sym} 620 -30 0 0 {name=l5 lab=mid}
C {lab_pin.sym} 580 0 0 0 {name=l6 lab=x}
C {lab_pin.sym} 620 30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 620 0 0 0 {name=l8 lab=vdd}
T {first stage: small load on the ring} 630 45 0 0 0.15 0.15 {}
C {nfet.sym} 900 0 0 0 {name=MN1 spiceprefix=N model=nmos_lvt l=20e-9 nfin=4}
C {lab_pin.sym} 920 -30 0 0 {name=l9 lab=mid}
C {lab_pin.sym} 880 0 0 0 {name=l10 lab=x}
C {lab_pin.sym} 920 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 920 0 0 0 {name=l12 lab=vss}
C {pfet.sym} 1200 0 0 0 {name=MP2 spiceprefix=N model=pmos_lvt l=20e-9 nfin=12}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=out}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=mid}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vdd}
T {second stage: drives the divider clock} 1230 45 0 0 0.15 0.15 {}
C {nfet.sym} 1500 0 0 0 {name=MN2 spiceprefix=N model=nmos_lvt l=20e-9 nfin=8}
C {lab_pin.sym} 1520 -30 0 0 {name=l17 lab=out}
C {lab_pin.sym} 1480 0 0 0 {name=l18 lab=mid}
C {lab_pin.sym} 1520 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1520 0 0 0 {name=l20 lab=vss}
