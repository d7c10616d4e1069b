v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=clk}
C {ipin.sym} -200 40 0 0 {name=p2 lab=p}
C {ipin.sym} -200 80 0 0 {name=p3 lab=modin}
C {opin.sym} -200 120 0 0 {name=p4 lab=modout}
C {opin.sym} -200 160 0 0 {name=p5 lab=out}
C {iopin.sym} -200 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -200 240 0 0 {name=p7 lab=vss}
C {pfet.sym} 0 300 0 0 {name=MPpb model=pmos_lvt l=20e-9 nfin=1 spiceprefix=N}
C {lab_pin.sym} 20 270 0 0 {name=l0d sig_type=std_logic lab=pb}
C {lab_pin.sym} -20 300 0 0 {name=l0g sig_type=std_logic lab=p}
C {lab_pin.sym} 20 330 0 0 {name=l0s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 300 0 0 {name=l0b sig_type=std_logic lab=vdd}
T {1 fin: p is static within a cycle} -20 350 0 0 0.2 0.2 {}
C {nfet.sym} 260 300 0 0 {name=MNpb model=nmos_lvt l=20e-9 nfin=1 spiceprefix=N}
C {lab_pin.sym} 280 270 0 0 {name=l1d sig_type=std_logic lab=pb}
C {lab_pin.sym} 240 300 0 0 {name=l1g sig_type=std_logic lab=p}
C {lab_pin.sym} 280 330 0 0 {name=l1s sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 300 0 0 {name=l1b sig_type=std_logic lab=vss}
T {1 fin: p is static within a cycle} 240 350 0 0 0.2 0.2 {}
C {pfet.sym} 520 300 0 0 {name=MP1c model=pmos_lvt l=20e-9 nfin=2 spiceprefix=N}
C {lab_pin.sym} 540 270 0 0 {name=l2d sig_type=std_logic lab=a1}
C {lab_pin.sym} 500 300 0 0 {name=l2g sig_type=std_logic lab=clk}
C {lab_pin.sym} 540 330 0 0 {name=l2s sig_type=std_logic lab=x1}
C {lab_pin.sym} 540 300 0 0 {name=l2b sig_type=std_logic lab=vdd}
T {2 fins as the pull-up pair; next to a1, so a1 shares no charge while clk is high} 500 350 0 0 0.2 0.2 {}
C {pfet.sym} 780 300 0 0 {name=MP1q model=pmos_lvt l=20e-9 nfin=2 spiceprefix=N}
C {lab_pin.sym} 800 270 0 0 {name=l3d sig_type=std_logic lab=x1}
C {lab_pin.sym} 760 300 0 0 {name=l3g sig_type=std_logic lab=qb1}
C {lab_pin.sym} 800 330 0 0 {name=l3s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 300 0 0 {name=l3b sig_type=std_logic lab=vdd}
T {2 fins: a1 rises within half a 6.6 GHz cycle at slow} 760 350 0 0 0.2 0.2 {}
C {pfet.sym} 1040 300 0 0 {name=MP1m model=pmos_lvt l=20e-9 nfin=2 spiceprefix=N}
C {lab_pin.sym} 1060 270 0 0 {name=l4d sig_type=std_logic lab=y1}
C {lab_pin.sym} 1020 300 0 0 {name=l4g sig_type=std_logic lab=mb}
C {lab_pin.sym} 1060 330 0 0 {name=l4s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 300 0 0 {name=l4b sig_type=std_logic lab=vdd}
T {2 fins, as the toggle term} 1020 350 0 0 0.2 0.2 {}
C {pfet.sym} 1300 300 0 0 {name=MP1p model=pmos_lvt l=20e-9 nfin=2 spiceprefix=N}
C {lab_pin.sym} 1320 270 0 0 {name=l5d sig_type=std_logic lab=x1}
C {lab_pin.sym} 1280 300 0 0 {name=l5g sig_type=std_logic lab=pb}
C {lab_pin.sym} 1320 330 0 0 {name=l5s sig_type=std_logic lab=y1}
C {lab_pin.sym} 1320 300 0 0 {name=l5b sig_type=std_logic lab=vdd}
T {2 fins, as the toggle term} 1280 350 0 0 0.2 0.2 {}
C {nfet.sym} 0 500 0 0 {name=MN1q model=nmos_lvt l=20e-9 nfin=2 spiceprefix=N}
C {lab_pin.sym} 20 470 0 0 {name=l6d sig_type=std_logic lab=a1}
C {lab_pin.sym} -20 500 0 0 {name=l6g sig_type=std_logic lab=qb1}
C {lab_pin.sym} 20 530 0 0 {name=l6s sig_type=std_logic lab=z1}
C {lab_pin.sym} 20 500 0 0 {name=l6b sig_type=std_logic lab=vss}
T {2 fins: a1 may fall during the whole clock cycle} -20 550 0 0 0.2 0.2 {}
C {nfet.sym} 260 500 0 0 {name=MN1m model=nmos_lvt l=20e-9 nfin=2 spiceprefix=N}
C {lab_pin.sym} 280 470 0 0 {name=l7d sig_type=std_logic lab=z1}
C {lab_pin.sym} 240 500 0 0 {name=l7g sig_type=std_logic lab=mb}
C {lab_pin.sym} 280 530 0 0 {name=l7s sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 500 0 0 {name=l7b sig_type=std_logic lab=vss}
T {2 fins, as its series partner} 240 550 0 0 0.2 0.2 {}
C {nfet.sym} 520 500 0 0 {name=MN1p model=nmos_lvt l=20e-9 nfin=2 spiceprefix=N}
C {lab_pin.sym} 540 470 0 0 {name=l8d sig_type=std_logic lab=z1}
C {lab_pin.sym} 500 500 0 0 {name=l8g sig_type=std_logic lab=pb}
C {lab_pin.sym} 540 530 0 0 {name=l8s sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 500 0 0 {name=l8b sig_type=std_logic lab=vss}
T {2 fins, as its series partner} 500 550 0 0 0.2 0.2 {}
C {pfet.sym} 780 500 0 0 {name=MP2 model=pmos_lvt l=20e-9 nfin=2 spiceprefix=N}
C {lab_pin.sym} 800 470 0 0 {name=l9d sig_type=std_logic lab=b1}
C {lab_pin.sym} 760 500 0 0 {name=l9g sig_type=std_logic lab=clk}
C {lab_pin.sym} 800 530 0 0 {name=l9s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 500 0 0 {name=l9b sig_type=std_logic lab=vdd}
T {2 fins: precharges b1 within half a 6.6 GHz cycle at slow} 760 550 0 0 0.2 0.2 {}
C {nfet.sym} 1040 500 0 0 {name=MN2a model=nmos_lvt l=20e-9 nfin=3 spiceprefix=N}
C {lab_pin.sym} 1060 470 0 0 {name=l10d sig_type=std_logic lab=b1}
C {lab_pin.sym} 1020 500 0 0 {name=l10g sig_type=std_logic lab=a1}
C {lab_pin.sym} 1060 530 0 0 {name=l10s sig_type=std_logic lab=w1}
C {lab_pin.sym} 1060 500 0 0 {name=l10b sig_type=std_logic lab=vss}
T {3 fins: b1 falls before qb1 feeds back into stage 1} 1020 550 0 0 0.2 0.2 {}
C {nfet.sym} 1300 500 0 0 {name=MN2c model=nmos_lvt l=20e-9 nfin=3 spiceprefix=N}
C {lab_pin.sym} 1320 470 0 0 {name=l11d sig_type=std_logic lab=w1}
C {lab_pin.sym} 1280 500 0 0 {name=l11g sig_type=std_logic lab=clk}
C {lab_pin.sym} 1320 530 0 0 {name=l11s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 500 0 0 {name=l11b sig_type=std_logic lab=vss}
T {3 fins, as its series partner} 1280 550 0 0 0.2 0.2 {}
C {pfet.sym} 0 700 0 0 {name=MP3 model=pmos_lvt l=20e-9 nfin=3 spiceprefix=N}
C {lab_pin.sym} 20 670 0 0 {name=l12d sig_type=std_logic lab=qb1}
C {lab_pin.sym} -20 700 0 0 {name=l12g sig_type=std_logic lab=b1}
C {lab_pin.sym} 20 730 0 0 {name=l12s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 700 0 0 {name=l12b sig_type=std_logic lab=vdd}
T {3 fins: drives qb1, the out inverter and two stage 1 gates} -20 750 0 0 0.2 0.2 {}
C {nfet.sym} 260 700 0 0 {name=MN3b model=nmos_lvt l=20e-9 nfin=2 spiceprefix=N}
C {lab_pin.sym} 280 670 0 0 {name=l13d sig_type=std_logic lab=v1}
C {lab_pin.sym} 240 700 0 0 {name=l13g sig_type=std_logic lab=b1}
C {lab_pin.sym} 280 730 0 0 {name=l13s sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 700 0 0 {name=l13b sig_type=std_logic lab=vss}
T {2 fins, narrower than stage 2 to keep the clock-edge glitch on qb1 small} 240 750 0 0 0.2 0.2 {}
C {nfet.sym} 520 700 0 0 {name=MN3c model=nmos_lvt l=20e-9 nfin=2 spiceprefix=N}
C {lab_pin.sym} 540 670 0 0 {name=l14d sig_type=std_logic lab=qb1}
C {lab_pin.sym} 500 700 0 0 {name=l14g sig_type=std_logic lab=clk}
C {lab_pin.sym} 540 730 0 0 {name=l14s sig_type=std_logic lab=v1}
C {lab_pin.sym} 540 700 0 0 {name=l14b sig_type=std_logic lab=vss}
T {2 fins; next to qb1, so qb1 shares no charge while clk is low} 500 750 0 0 0.2 0.2 {}
C {pfet.sym} 780 700 0 0 {name=MPout model=pmos_lvt l=20e-9 nfin=3 spiceprefix=N}
C {lab_pin.sym} 800 670 0 0 {name=l15d sig_type=std_logic lab=out}
C {lab_pin.sym} 760 700 0 0 {name=l15g sig_type=std_logic lab=qb1}
C {lab_pin.sym} 800 730 0 0 {name=l15s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 700 0 0 {name=l15b sig_type=std_logic lab=vdd}
T {3 fins: out clocks the next cell, eight clock gates and a wire} 760 750 0 0 0.2 0.2 {}
C {nfet.sym} 1040 700 0 0 {name=MNout model=nmos_lvt l=20e-9 nfin=2 spiceprefix=N}
C {lab_pin.sym} 1060 670 0 0 {name=l16d sig_type=std_logic lab=out}
C {lab_pin.sym} 1020 700 0 0 {name=l16g sig_type=std_logic lab=qb1}
C {lab_pin.sym} 1060 730 0 0 {name=l16s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 700 0 0 {name=l16b sig_type=std_logic lab=vss}
T {2 fins: nmos is the stronger per fin} 1020 750 0 0 0.2 0.2 {}
C {pfet.sym} 1300 700 0 0 {name=MP4c model=pmos_lvt l=20e-9 nfin=2 spiceprefix=N}
C {lab_pin.sym} 1320 670 0 0 {name=l17d sig_type=std_logic lab=a2}
C {lab_pin.sym} 1280 700 0 0 {name=l17g sig_type=std_logic lab=clk}
C {lab_pin.sym} 1320 730 0 0 {name=l17s sig_type=std_logic lab=x2}
C {lab_pin.sym} 1320 700 0 0 {name=l17b sig_type=std_logic lab=vdd}
T {2 fins as the pull-up pair; next to a2 against charge sharing} 1280 750 0 0 0.2 0.2 {}
C {pfet.sym} 0 900 0 0 {name=MP4i model=pmos_lvt l=20e-9 nfin=2 spiceprefix=N}
C {lab_pin.sym} 20 870 0 0 {name=l18d sig_type=std_logic lab=x2}
C {lab_pin.sym} -20 900 0 0 {name=l18g sig_type=std_logic lab=modin}
C {lab_pin.sym} 20 930 0 0 {name=l18s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 900 0 0 {name=l18b sig_type=std_logic lab=vdd}
T {2 fins: a2 rises within half a cycle at slow} -20 950 0 0 0.2 0.2 {}
C {pfet.sym} 260 900 0 0 {name=MP4o model=pmos_lvt l=20e-9 nfin=2 spiceprefix=N}
C {lab_pin.sym} 280 870 0 0 {name=l19d sig_type=std_logic lab=x2}
C {lab_pin.sym} 240 900 0 0 {name=l19g sig_type=std_logic lab=out}
C {lab_pin.sym} 280 930 0 0 {name=l19s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 900 0 0 {name=l19b sig_type=std_logic lab=vdd}
T {2 fins, as the modin term} 240 950 0 0 0.2 0.2 {}
C {nfet.sym} 520 900 0 0 {name=MN4i model=nmos_lvt l=20e-9 nfin=2 spiceprefix=N}
C {lab_pin.sym} 540 870 0 0 {name=l20d sig_type=std_logic lab=a2}
C {lab_pin.sym} 500 900 0 0 {name=l20g sig_type=std_logic lab=modin}
C {lab_pin.sym} 540 930 0 0 {name=l20s sig_type=std_logic lab=z2}
C {lab_pin.sym} 540 900 0 0 {name=l20b sig_type=std_logic lab=vss}
T {2 fins: a2 may fall during the whole clock cycle} 500 950 0 0 0.2 0.2 {}
C {nfet.sym} 780 900 0 0 {name=MN4o model=nmos_lvt l=20e-9 nfin=2 spiceprefix=N}
C {lab_pin.sym} 800 870 0 0 {name=l21d sig_type=std_logic lab=z2}
C {lab_pin.sym} 760 900 0 0 {name=l21g sig_type=std_logic lab=out}
C {lab_pin.sym} 800 930 0 0 {name=l21s sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 900 0 0 {name=l21b sig_type=std_logic lab=vss}
T {2 fins, as its series partner} 760 950 0 0 0.2 0.2 {}
C {pfet.sym} 1040 900 0 0 {name=MP5 model=pmos_lvt l=20e-9 nfin=2 spiceprefix=N}
C {lab_pin.sym} 1060 870 0 0 {name=l22d sig_type=std_logic lab=b2}
C {lab_pin.sym} 1020 900 0 0 {name=l22g sig_type=std_logic lab=clk}
C {lab_pin.sym} 1060 930 0 0 {name=l22s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 900 0 0 {name=l22b sig_type=std_logic lab=vdd}
T {2 fins, as the counter flop} 1020 950 0 0 0.2 0.2 {}
C {nfet.sym} 1300 900 0 0 {name=MN5a model=nmos_lvt l=20e-9 nfin=3 spiceprefix=N}
C {lab_pin.sym} 1320 870 0 0 {name=l23d sig_type=std_logic lab=b2}
C {lab_pin.sym} 1280 900 0 0 {name=l23g sig_type=std_logic lab=a2}
C {lab_pin.sym} 1320 930 0 0 {name=l23s sig_type=std_logic lab=w2}
C {lab_pin.sym} 1320 900 0 0 {name=l23b sig_type=std_logic lab=vss}
T {3 fins, as the counter flop} 1280 950 0 0 0.2 0.2 {}
C {nfet.sym} 0 1100 0 0 {name=MN5c model=nmos_lvt l=20e-9 nfin=3 spiceprefix=N}
C {lab_pin.sym} 20 1070 0 0 {name=l24d sig_type=std_logic lab=w2}
C {lab_pin.sym} -20 1100 0 0 {name=l24g sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 1130 0 0 {name=l24s sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1100 0 0 {name=l24b sig_type=std_logic lab=vss}
T {3 fins, as its series partner} -20 1150 0 0 0.2 0.2 {}
C {pfet.sym} 260 1100 0 0 {name=MP6 model=pmos_lvt l=20e-9 nfin=3 spiceprefix=N}
C {lab_pin.sym} 280 1070 0 0 {name=l25d sig_type=std_logic lab=mb}
C {lab_pin.sym} 240 1100 0 0 {name=l25g sig_type=std_logic lab=b2}
C {lab_pin.sym} 280 1130 0 0 {name=l25s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 1100 0 0 {name=l25b sig_type=std_logic lab=vdd}
T {3 fins: drives mb, the modout inverter and two stage 1 gates} 240 1150 0 0 0.2 0.2 {}
C {nfet.sym} 520 1100 0 0 {name=MN6b model=nmos_lvt l=20e-9 nfin=2 spiceprefix=N}
C {lab_pin.sym} 540 1070 0 0 {name=l26d sig_type=std_logic lab=v2}
C {lab_pin.sym} 500 1100 0 0 {name=l26g sig_type=std_logic lab=b2}
C {lab_pin.sym} 540 1130 0 0 {name=l26s sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 1100 0 0 {name=l26b sig_type=std_logic lab=vss}
T {2 fins, narrower than stage 2 against the clock-edge glitch} 500 1150 0 0 0.2 0.2 {}
C {nfet.sym} 780 1100 0 0 {name=MN6c model=nmos_lvt l=20e-9 nfin=2 spiceprefix=N}
C {lab_pin.sym} 800 1070 0 0 {name=l27d sig_type=std_logic lab=mb}
C {lab_pin.sym} 760 1100 0 0 {name=l27g sig_type=std_logic lab=clk}
C {lab_pin.sym} 800 1130 0 0 {name=l27s sig_type=std_logic lab=v2}
C {lab_pin.sym} 800 1100 0 0 {name=l27b sig_type=std_logic lab=vss}
T {2 fins; next to mb, so mb holds while clk is low} 760 1150 0 0 0.2 0.2 {}
C {pfet.sym} 1040 1100 0 0 {name=MPmod model=pmos_lvt l=20e-9 nfin=3 spiceprefix=N}
C {lab_pin.sym} 1060 1070 0 0 {name=l28d sig_type=std_logic lab=modout}
C {lab_pin.sym} 1020 1100 0 0 {name=l28g sig_type=std_logic lab=mb}
C {lab_pin.sym} 1060 1130 0 0 {name=l28s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 1100 0 0 {name=l28b sig_type=std_logic lab=vdd}
T {3 fins: modout of cell 1 also clocks the four ratio flops} 1020 1150 0 0 0.2 0.2 {}
C {nfet.sym} 1300 1100 0 0 {name=MNmod model=nmos_lvt l=20e-9 nfin=2 spiceprefix=N}
C {lab_pin.sym} 1320 1070 0 0 {name=l29d sig_type=std_logic lab=modout}
C {lab_pin.sym} 1280 1100 0 0 {name=l29g sig_type=std_logic lab=mb}
C {lab_pin.sym} 1320 1130 0 0 {name=l29s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 1100 0 0 {name=l29b sig_type=std_logic lab=vss}
T {2 fins: nmos is the stronger per fin} 1280 1150 0 0 0.2 0.2 {}
