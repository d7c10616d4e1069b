v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=clk}
C {ipin.sym} -200 40 0 0 {name=p2 lab=d}
C {opin.sym} -200 80 0 0 {name=p3 lab=q}
C {iopin.sym} -200 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} -200 160 0 0 {name=p5 lab=vss}
C {pfet.sym} 0 300 0 0 {name=MP1c model=pmos_lvt l=20e-9 nfin=2 spiceprefix=N}
C {lab_pin.sym} 20 270 0 0 {name=l0d sig_type=std_logic lab=a}
C {lab_pin.sym} -20 300 0 0 {name=l0g sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 330 0 0 {name=l0s sig_type=std_logic lab=x}
C {lab_pin.sym} 20 300 0 0 {name=l0b sig_type=std_logic lab=vdd}
T {2 fins as the pull-up; next to a against charge sharing} -20 350 0 0 0.2 0.2 {}
C {pfet.sym} 260 300 0 0 {name=MP1d model=pmos_lvt l=20e-9 nfin=2 spiceprefix=N}
C {lab_pin.sym} 280 270 0 0 {name=l1d sig_type=std_logic lab=x}
C {lab_pin.sym} 240 300 0 0 {name=l1g sig_type=std_logic lab=d}
C {lab_pin.sym} 280 330 0 0 {name=l1s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 300 0 0 {name=l1b sig_type=std_logic lab=vdd}
T {2 fins: a rises within half an 8 GHz cycle at fast} 240 350 0 0 0.2 0.2 {}
C {nfet.sym} 520 300 0 0 {name=MN1d model=nmos_lvt l=20e-9 nfin=2 spiceprefix=N}
C {lab_pin.sym} 540 270 0 0 {name=l2d sig_type=std_logic lab=a}
C {lab_pin.sym} 500 300 0 0 {name=l2g sig_type=std_logic lab=d}
C {lab_pin.sym} 540 330 0 0 {name=l2s sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 300 0 0 {name=l2b sig_type=std_logic lab=vss}
T {2 fins, as the pull-up} 500 350 0 0 0.2 0.2 {}
C {pfet.sym} 780 300 0 0 {name=MP2 model=pmos_lvt l=20e-9 nfin=2 spiceprefix=N}
C {lab_pin.sym} 800 270 0 0 {name=l3d sig_type=std_logic lab=b}
C {lab_pin.sym} 760 300 0 0 {name=l3g sig_type=std_logic lab=clk}
C {lab_pin.sym} 800 330 0 0 {name=l3s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 300 0 0 {name=l3b sig_type=std_logic lab=vdd}
T {2 fins: precharges b within half an 8 GHz cycle} 760 350 0 0 0.2 0.2 {}
C {nfet.sym} 1040 300 0 0 {name=MN2a model=nmos_lvt l=20e-9 nfin=3 spiceprefix=N}
C {lab_pin.sym} 1060 270 0 0 {name=l4d sig_type=std_logic lab=b}
C {lab_pin.sym} 1020 300 0 0 {name=l4g sig_type=std_logic lab=a}
C {lab_pin.sym} 1060 330 0 0 {name=l4s sig_type=std_logic lab=w}
C {lab_pin.sym} 1060 300 0 0 {name=l4b sig_type=std_logic lab=vss}
T {3 fins: short clock-to-q for the div_clk edge} 1020 350 0 0 0.2 0.2 {}
C {nfet.sym} 1300 300 0 0 {name=MN2c model=nmos_lvt l=20e-9 nfin=3 spiceprefix=N}
C {lab_pin.sym} 1320 270 0 0 {name=l5d sig_type=std_logic lab=w}
C {lab_pin.sym} 1280 300 0 0 {name=l5g sig_type=std_logic lab=clk}
C {lab_pin.sym} 1320 330 0 0 {name=l5s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 300 0 0 {name=l5b sig_type=std_logic lab=vss}
T {3 fins, as its series partner} 1280 350 0 0 0.2 0.2 {}
C {pfet.sym} 0 500 0 0 {name=MP3 model=pmos_lvt l=20e-9 nfin=3 spiceprefix=N}
C {lab_pin.sym} 20 470 0 0 {name=l6d sig_type=std_logic lab=qb}
C {lab_pin.sym} -20 500 0 0 {name=l6g sig_type=std_logic lab=b}
C {lab_pin.sym} 20 530 0 0 {name=l6s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 500 0 0 {name=l6b sig_type=std_logic lab=vdd}
T {3 fins: drives qb and the q inverter} -20 550 0 0 0.2 0.2 {}
C {nfet.sym} 260 500 0 0 {name=MN3b model=nmos_lvt l=20e-9 nfin=2 spiceprefix=N}
C {lab_pin.sym} 280 470 0 0 {name=l7d sig_type=std_logic lab=v}
C {lab_pin.sym} 240 500 0 0 {name=l7g sig_type=std_logic lab=b}
C {lab_pin.sym} 280 530 0 0 {name=l7s sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 500 0 0 {name=l7b sig_type=std_logic lab=vss}
T {2 fins, narrower than stage 2 against the clock-edge glitch} 240 550 0 0 0.2 0.2 {}
C {nfet.sym} 520 500 0 0 {name=MN3c model=nmos_lvt l=20e-9 nfin=2 spiceprefix=N}
C {lab_pin.sym} 540 470 0 0 {name=l8d sig_type=std_logic lab=qb}
C {lab_pin.sym} 500 500 0 0 {name=l8g sig_type=std_logic lab=clk}
C {lab_pin.sym} 540 530 0 0 {name=l8s sig_type=std_logic lab=v}
C {lab_pin.sym} 540 500 0 0 {name=l8b sig_type=std_logic lab=vss}
T {2 fins; next to qb, so qb shares no charge while clk is low} 500 550 0 0 0.2 0.2 {}
C {pfet.sym} 780 500 0 0 {name=MPq model=pmos_lvt l=20e-9 nfin=4 spiceprefix=N}
C {lab_pin.sym} 800 470 0 0 {name=l9d sig_type=std_logic lab=q}
C {lab_pin.sym} 760 500 0 0 {name=l9g sig_type=std_logic lab=qb}
C {lab_pin.sym} 800 530 0 0 {name=l9s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 500 0 0 {name=l9b sig_type=std_logic lab=vdd}
T {4 fins: q drives div_clk into the pfd, sense_ff and the logic clock} 760 550 0 0 0.2 0.2 {}
C {nfet.sym} 1040 500 0 0 {name=MNq model=nmos_lvt l=20e-9 nfin=3 spiceprefix=N}
C {lab_pin.sym} 1060 470 0 0 {name=l10d sig_type=std_logic lab=q}
C {lab_pin.sym} 1020 500 0 0 {name=l10g sig_type=std_logic lab=qb}
C {lab_pin.sym} 1060 530 0 0 {name=l10s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 500 0 0 {name=l10b sig_type=std_logic lab=vss}
T {3 fins: nmos is the stronger per fin} 1020 550 0 0 0.2 0.2 {}
