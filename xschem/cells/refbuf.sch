v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 0 0 0 {name=p1 lab=ref_in}
C {opin.sym} -600 40 0 0 {name=p2 lab=ref_sq}
C {opin.sym} -600 80 0 0 {name=p3 lab=clk_ref}
C {iopin.sym} -600 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} -600 160 0 0 {name=p5 lab=vss}
C {pfet.sym} 0 0 0 0 {name=MP1 spiceprefix=N model=pmos_lvt l=20e-9 nfin=8}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=refb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ref_in}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {wide first stage: steep slope at the threshold keeps its noise low} 40 -10 0 0 0.2 0.2 {}
C {nfet.sym} 0 100 0 0 {name=MN1 spiceprefix=N model=nmos_lvt l=20e-9 nfin=8}
C {lab_pin.sym} 20 70 0 0 {name=l5 lab=refb}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=ref_in}
C {lab_pin.sym} 20 130 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 100 0 0 {name=l8 lab=vss}
T {sized as its pmos} 40 90 0 0 0.2 0.2 {}
C {pfet.sym} 300 0 0 0 {name=MP2 spiceprefix=N model=pmos_lvt l=20e-9 nfin=8}
C {lab_pin.sym} 320 -30 0 0 {name=l9 lab=ref_sq}
C {lab_pin.sym} 280 0 0 0 {name=l10 lab=refb}
C {lab_pin.sym} 320 30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 320 0 0 0 {name=l12 lab=vdd}
T {sharp edge into the dtc input stage} 340 -10 0 0 0.2 0.2 {}
C {nfet.sym} 300 100 0 0 {name=MN2 spiceprefix=N model=nmos_lvt l=20e-9 nfin=8}
C {lab_pin.sym} 320 70 0 0 {name=l13 lab=ref_sq}
C {lab_pin.sym} 280 100 0 0 {name=l14 lab=refb}
C {lab_pin.sym} 320 130 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 320 100 0 0 {name=l16 lab=vss}
T {sized as its pmos} 340 90 0 0 0.2 0.2 {}
C {pfet.sym} 600 0 0 0 {name=MP3 spiceprefix=N model=pmos_lvt l=20e-9 nfin=4}
C {lab_pin.sym} 620 -30 0 0 {name=l17 lab=clk_ref}
C {lab_pin.sym} 580 0 0 0 {name=l18 lab=refb}
C {lab_pin.sym} 620 30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 620 0 0 0 {name=l20 lab=vdd}
T {own branch so the logic load stays off ref_sq} 640 -10 0 0 0.2 0.2 {}
C {nfet.sym} 600 100 0 0 {name=MN3 spiceprefix=N model=nmos_lvt l=20e-9 nfin=4}
C {lab_pin.sym} 620 70 0 0 {name=l21 lab=clk_ref}
C {lab_pin.sym} 580 100 0 0 {name=l22 lab=refb}
C {lab_pin.sym} 620 130 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 620 100 0 0 {name=l24 lab=vss}
T {sized as its pmos} 640 90 0 0 0.2 0.2 {}
