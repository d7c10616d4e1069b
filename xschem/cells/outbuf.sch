v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=in}
C {opin.sym} -200 40 0 0 {name=p2 lab=out}
C {iopin.sym} -200 80 0 0 {name=p3 lab=vdd}
C {iopin.sym} -200 120 0 0 {name=p4 lab=vss}
C {pfet.sym} 0 300 0 0 {name=MP1 model=pmos_lvt l=20e-9 nfin=4 spiceprefix=N}
C {lab_pin.sym} 20 270 0 0 {name=l0d sig_type=std_logic lab=mid}
C {lab_pin.sym} -20 300 0 0 {name=l0g sig_type=std_logic lab=in}
C {lab_pin.sym} 20 330 0 0 {name=l0s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 300 0 0 {name=l0b sig_type=std_logic lab=vdd}
T {4 fins: a quarter of the last stage} -20 350 0 0 0.2 0.2 {}
C {nfet.sym} 260 300 0 0 {name=MN1 model=nmos_lvt l=20e-9 nfin=3 spiceprefix=N}
C {lab_pin.sym} 280 270 0 0 {name=l1d sig_type=std_logic lab=mid}
C {lab_pin.sym} 240 300 0 0 {name=l1g sig_type=std_logic lab=in}
C {lab_pin.sym} 280 330 0 0 {name=l1s sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 300 0 0 {name=l1b sig_type=std_logic lab=vss}
T {3 fins: nmos is the stronger per fin} 240 350 0 0 0.2 0.2 {}
C {pfet.sym} 520 300 0 0 {name=MP2 model=pmos_lvt l=20e-9 nfin=16 spiceprefix=N}
C {lab_pin.sym} 540 270 0 0 {name=l2d sig_type=std_logic lab=out}
C {lab_pin.sym} 500 300 0 0 {name=l2g sig_type=std_logic lab=mid}
C {lab_pin.sym} 540 330 0 0 {name=l2s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 300 0 0 {name=l2b sig_type=std_logic lab=vdd}
T {16 fins: 10 fF in 16 ps, 20 to 80 %, at slow} 500 350 0 0 0.2 0.2 {}
C {nfet.sym} 780 300 0 0 {name=MN2 model=nmos_lvt l=20e-9 nfin=12 spiceprefix=N}
C {lab_pin.sym} 800 270 0 0 {name=l3d sig_type=std_logic lab=out}
C {lab_pin.sym} 760 300 0 0 {name=l3g sig_type=std_logic lab=mid}
C {lab_pin.sym} 800 330 0 0 {name=l3s sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 300 0 0 {name=l3b sig_type=std_logic lab=vss}
T {12 fins: equal rise and fall} 760 350 0 0 0.2 0.2 {}
