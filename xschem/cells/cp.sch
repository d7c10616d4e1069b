v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=up}
C {ipin.sym} -400 40 0 0 {name=p2 lab=upb}
C {ipin.sym} -400 80 0 0 {name=p3 lab=dn}
C {ipin.sym} -400 120 0 0 {name=p4 lab=dnb}
C {iopin.sym} -400 160 0 0 {name=p5 lab=out}
C {ipin.sym} -400 200 0 0 {name=p6 lab=i0}
C {ipin.sym} -400 240 0 0 {name=p7 lab=i1}
C {ipin.sym} -400 280 0 0 {name=p8 lab=i2}
C {ipin.sym} -400 320 0 0 {name=p9 lab=i3}
C {ipin.sym} -400 360 0 0 {name=p10 lab=nbias}
C {iopin.sym} -400 400 0 0 {name=p11 lab=vdd}
C {iopin.sym} -400 440 0 0 {name=p12 lab=vss}
C {pfet.sym} 0 0 0 0 {name=MIP0 spiceprefix=N model=pmos_lvt l=20e-9 nfin=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ib0}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=i0}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {code inverter} 30 45 0 0 0.15 0.15 {}
C {nfet.sym} 300 0 0 0 {name=MIN0 spiceprefix=N model=nmos_lvt l=20e-9 nfin=1}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=ib0}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=i0}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vss}
C {nfet.sym} 600 0 0 0 {name=MGN0 spiceprefix=N model=nmos_lvt l=20e-9 nfin=1}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=ng0}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=i0}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=nbias}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vss}
T {passes nbias to the group} 630 45 0 0 0.15 0.15 {}
C {nfet.sym} 900 0 0 0 {name=MGNO0 spiceprefix=N model=nmos_lvt l=20e-9 nfin=1}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=ng0}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=ib0}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=vss}
T {holds an unused group off} 930 45 0 0 0.15 0.15 {}
C {pfet.sym} 1200 0 0 0 {name=MGNP0 spiceprefix=N model=pmos_lvt l=20e-9 nfin=1}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=ng0}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=ib0}
C {lab_pin.sym} 1220 30 0 0 {name=l19 lab=nbias}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=vdd}
T {full pass gate, so the node never floats} 1230 45 0 0 0.15 0.15 {}
C {nfet.sym} 1500 0 0 0 {name=MGP0 spiceprefix=N model=nmos_lvt l=20e-9 nfin=1}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 lab=pg0}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=i0}
C {lab_pin.sym} 1520 30 0 0 {name=l23 lab=pbias}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=vss}
T {passes pbias to the group} 1530 45 0 0 0.15 0.15 {}
C {pfet.sym} 1800 0 0 0 {name=MGPP0 spiceprefix=N model=pmos_lvt l=20e-9 nfin=1}
C {lab_pin.sym} 1820 -30 0 0 {name=l25 lab=pg0}
C {lab_pin.sym} 1780 0 0 0 {name=l26 lab=ib0}
C {lab_pin.sym} 1820 30 0 0 {name=l27 lab=pbias}
C {lab_pin.sym} 1820 0 0 0 {name=l28 lab=vdd}
C {pfet.sym} 2100 0 0 0 {name=MGPO0 spiceprefix=N model=pmos_lvt l=20e-9 nfin=1}
C {lab_pin.sym} 2120 -30 0 0 {name=l29 lab=pg0}
C {lab_pin.sym} 2080 0 0 0 {name=l30 lab=i0}
C {lab_pin.sym} 2120 30 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 2120 0 0 0 {name=l32 lab=vdd}
C {pfet.sym} 0 300 0 0 {name=MIP1 spiceprefix=N model=pmos_lvt l=20e-9 nfin=1}
C {lab_pin.sym} 20 270 0 0 {name=l33 lab=ib1}
C {lab_pin.sym} -20 300 0 0 {name=l34 lab=i1}
C {lab_pin.sym} 20 330 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 20 300 0 0 {name=l36 lab=vdd}
C {nfet.sym} 300 300 0 0 {name=MIN1 spiceprefix=N model=nmos_lvt l=20e-9 nfin=1}
C {lab_pin.sym} 320 270 0 0 {name=l37 lab=ib1}
C {lab_pin.sym} 280 300 0 0 {name=l38 lab=i1}
C {lab_pin.sym} 320 330 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 320 300 0 0 {name=l40 lab=vss}
C {nfet.sym} 600 300 0 0 {name=MGN1 spiceprefix=N model=nmos_lvt l=20e-9 nfin=1}
C {lab_pin.sym} 620 270 0 0 {name=l41 lab=ng1}
C {lab_pin.sym} 580 300 0 0 {name=l42 lab=i1}
C {lab_pin.sym} 620 330 0 0 {name=l43 lab=nbias}
C {lab_pin.sym} 620 300 0 0 {name=l44 lab=vss}
C {nfet.sym} 900 300 0 0 {name=MGNO1 spiceprefix=N model=nmos_lvt l=20e-9 nfin=1}
C {lab_pin.sym} 920 270 0 0 {name=l45 lab=ng1}
C {lab_pin.sym} 880 300 0 0 {name=l46 lab=ib1}
C {lab_pin.sym} 920 330 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 920 300 0 0 {name=l48 lab=vss}
C {pfet.sym} 1200 300 0 0 {name=MGNP1 spiceprefix=N model=pmos_lvt l=20e-9 nfin=1}
C {lab_pin.sym} 1220 270 0 0 {name=l49 lab=ng1}
C {lab_pin.sym} 1180 300 0 0 {name=l50 lab=ib1}
C {lab_pin.sym} 1220 330 0 0 {name=l51 lab=nbias}
C {lab_pin.sym} 1220 300 0 0 {name=l52 lab=vdd}
C {nfet.sym} 1500 300 0 0 {name=MGP1 spiceprefix=N model=nmos_lvt l=20e-9 nfin=1}
C {lab_pin.sym} 1520 270 0 0 {name=l53 lab=pg1}
C {lab_pin.sym} 1480 300 0 0 {name=l54 lab=i1}
C {lab_pin.sym} 1520 330 0 0 {name=l55 lab=pbias}
C {lab_pin.sym} 1520 300 0 0 {name=l56 lab=vss}
C {pfet.sym} 1800 300 0 0 {name=MGPP1 spiceprefix=N model=pmos_lvt l=20e-9 nfin=1}
C {lab_pin.sym} 1820 270 0 0 {name=l57 lab=pg1}
C {lab_pin.sym} 1780 300 0 0 {name=l58 lab=ib1}
C {lab_pin.sym} 1820 330 0 0 {name=l59 lab=pbias}
C {lab_pin.sym} 1820 300 0 0 {name=l60 lab=vdd}
C {pfet.sym} 2100 300 0 0 {name=MGPO1 spiceprefix=N model=pmos_lvt l=20e-9 nfin=1}
C {lab_pin.sym} 2120 270 0 0 {name=l61 lab=pg1}
C {lab_pin.sym} 2080 300 0 0 {name=l62 lab=i1}
C {lab_pin.sym} 2120 330 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 2120 300 0 0 {name=l64 lab=vdd}
C {pfet.sym} 0 600 0 0 {name=MIP2 spiceprefix=N model=pmos_lvt l=20e-9 nfin=1}
C {lab_pin.sym} 20 570 0 0 {name=l65 lab=ib2}
C {lab_pin.sym} -20 600 0 0 {name=l66 lab=i2}
C {lab_pin.sym} 20 630 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 20 600 0 0 {name=l68 lab=vdd}
C {nfet.sym} 300 600 0 0 {name=MIN2 spiceprefix=N model=nmos_lvt l=20e-9 nfin=1}
C {lab_pin.sym} 320 570 0 0 {name=l69 lab=ib2}
C {lab_pin.sym} 280 600 0 0 {name=l70 lab=i2}
C {lab_pin.sym} 320 630 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 320 600 0 0 {name=l72 lab=vss}
C {nfet.sym} 600 600 0 0 {name=MGN2 spiceprefix=N model=nmos_lvt l=20e-9 nfin=1}
C {lab_pin.sym} 620 570 0 0 {name=l73 lab=ng2}
C {lab_pin.sym} 580 600 0 0 {name=l74 lab=i2}
C {lab_pin.sym} 620 630 0 0 {name=l75 lab=nbias}
C {lab_pin.sym} 620 600 0 0 {name=l76 lab=vss}
C {nfet.sym} 900 600 0 0 {name=MGNO2 spiceprefix=N model=nmos_lvt l=20e-9 nfin=1}
C {lab_pin.sym} 920 570 0 0 {name=l77 lab=ng2}
C {lab_pin.sym} 880 600 0 0 {name=l78 lab=ib2}
C {lab_pin.sym} 920 630 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 920 600 0 0 {name=l80 lab=vss}
C {pfet.sym} 1200 600 0 0 {name=MGNP2 spiceprefix=N model=pmos_lvt l=20e-9 nfin=1}
C {lab_pin.sym} 1220 570 0 0 {name=l81 lab=ng2}
C {lab_pin.sym} 1180 600 0 0 {name=l82 lab=ib2}
C {lab_pin.sym} 1220 630 0 0 {name=l83 lab=nbias}
C {lab_pin.sym} 1220 600 0 0 {name=l84 lab=vdd}
C {nfet.sym} 1500 600 0 0 {name=MGP2 spiceprefix=N model=nmos_lvt l=20e-9 nfin=1}
C {lab_pin.sym} 1520 570 0 0 {name=l85 lab=pg2}
C {lab_pin.sym} 1480 600 0 0 {name=l86 lab=i2}
C {lab_pin.sym} 1520 630 0 0 {name=l87 lab=pbias}
C {lab_pin.sym} 1520 600 0 0 {name=l88 lab=vss}
C {pfet.sym} 1800 600 0 0 {name=MGPP2 spiceprefix=N model=pmos_lvt l=20e-9 nfin=1}
C {lab_pin.sym} 1820 570 0 0 {name=l89 lab=pg2}
C {lab_pin.sym} 1780 600 0 0 {name=l90 lab=ib2}
C {lab_pin.sym} 1820 630 0 0 {name=l91 lab=pbias}
C {lab_pin.sym} 1820 600 0 0 {name=l92 lab=vdd}
C {pfet.sym} 2100 600 0 0 {name=MGPO2 spiceprefix=N model=pmos_lvt l=20e-9 nfin=1}
C {lab_pin.sym} 2120 570 0 0 {name=l93 lab=pg2}
C {lab_pin.sym} 2080 600 0 0 {name=l94 lab=i2}
C {lab_pin.sym} 2120 630 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 2120 600 0 0 {name=l96 lab=vdd}
C {pfet.sym} 0 900 0 0 {name=MIP3 spiceprefix=N model=pmos_lvt l=20e-9 nfin=1}
C {lab_pin.sym} 20 870 0 0 {name=l97 lab=ib3}
C {lab_pin.sym} -20 900 0 0 {name=l98 lab=i3}
C {lab_pin.sym} 20 930 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 20 900 0 0 {name=l100 lab=vdd}
C {nfet.sym} 300 900 0 0 {name=MIN3 spiceprefix=N model=nmos_lvt l=20e-9 nfin=1}
C {lab_pin.sym} 320 870 0 0 {name=l101 lab=ib3}
C {lab_pin.sym} 280 900 0 0 {name=l102 lab=i3}
C {lab_pin.sym} 320 930 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 320 900 0 0 {name=l104 lab=vss}
C {nfet.sym} 600 900 0 0 {name=MGN3 spiceprefix=N model=nmos_lvt l=20e-9 nfin=1}
C {lab_pin.sym} 620 870 0 0 {name=l105 lab=ng3}
C {lab_pin.sym} 580 900 0 0 {name=l106 lab=i3}
C {lab_pin.sym} 620 930 0 0 {name=l107 lab=nbias}
C {lab_pin.sym} 620 900 0 0 {name=l108 lab=vss}
C {nfet.sym} 900 900 0 0 {name=MGNO3 spiceprefix=N model=nmos_lvt l=20e-9 nfin=1}
C {lab_pin.sym} 920 870 0 0 {name=l109 lab=ng3}
C {lab_pin.sym} 880 900 0 0 {name=l110 lab=ib3}
C {lab_pin.sym} 920 930 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 920 900 0 0 {name=l112 lab=vss}
C {pfet.sym} 1200 900 0 0 {name=MGNP3 spiceprefix=N model=pmos_lvt l=20e-9 nfin=1}
C {lab_pin.sym} 1220 870 0 0 {name=l113 lab=ng3}
C {lab_pin.sym} 1180 900 0 0 {name=l114 lab=ib3}
C {lab_pin.sym} 1220 930 0 0 {name=l115 lab=nbias}
C {lab_pin.sym} 1220 900 0 0 {name=l116 lab=vdd}
C {nfet.sym} 1500 900 0 0 {name=MGP3 spiceprefix=N model=nmos_lvt l=20e-9 nfin=1}
C {lab_pin.sym} 1520 870 0 0 {name=l117 lab=pg3}
C {lab_pin.sym} 1480 900 0 0 {name=l118 lab=i3}
C {lab_pin.sym} 1520 930 0 0 {name=l119 lab=pbias}
C {lab_pin.sym} 1520 900 0 0 {name=l120 lab=vss}
C {pfet.sym} 1800 900 0 0 {name=MGPP3 spiceprefix=N model=pmos_lvt l=20e-9 nfin=1}
C {lab_pin.sym} 1820 870 0 0 {name=l121 lab=pg3}
C {lab_pin.sym} 1780 900 0 0 {name=l122 lab=ib3}
C {lab_pin.sym} 1820 930 0 0 {name=l123 lab=pbias}
C {lab_pin.sym} 1820 900 0 0 {name=l124 lab=vdd}
C {pfet.sym} 2100 900 0 0 {name=MGPO3 spiceprefix=N model=pmos_lvt l=20e-9 nfin=1}
C {lab_pin.sym} 2120 870 0 0 {name=l125 lab=pg3}
C {lab_pin.sym} 2080 900 0 0 {name=l126 lab=i3}
C {lab_pin.sym} 2120 930 0 0 {name=l127 lab=vdd}
C {lab_pin.sym} 2120 900 0 0 {name=l128 lab=vdd}
C {nfet.sym} 0 1200 0 0 {name=MRN0 spiceprefix=N model=nmos_lvt l=40e-9 nfin=1}
C {lab_pin.sym} 20 1170 0 0 {name=l129 lab=pbias}
C {lab_pin.sym} -20 1200 0 0 {name=l130 lab=nbias}
C {lab_pin.sym} 20 1230 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 20 1200 0 0 {name=l132 lab=vss}
T {unit nmos, 16 x 5 uA into the pmos diodes} 30 1245 0 0 0.15 0.15 {}
C {pfet.sym} 300 1200 0 0 {name=MRP0 spiceprefix=N model=pmos_lvt l=40e-9 nfin=4}
C {lab_pin.sym} 320 1170 0 0 {name=l133 lab=pbias}
C {lab_pin.sym} 280 1200 0 0 {name=l134 lab=pbias}
C {lab_pin.sym} 320 1230 0 0 {name=l135 lab=vdd}
C {lab_pin.sym} 320 1200 0 0 {name=l136 lab=vdd}
T {pmos unit as a diode, sets pbias} 330 1245 0 0 0.15 0.15 {}
T {16 pairs average the reference's vt offsets} 630 1245 0 0 0.15 0.15 {}
C {nfet.sym} 600 1200 0 0 {name=MRN1 spiceprefix=N model=nmos_lvt l=40e-9 nfin=1}
C {lab_pin.sym} 620 1170 0 0 {name=l137 lab=pbias}
C {lab_pin.sym} 580 1200 0 0 {name=l138 lab=nbias}
C {lab_pin.sym} 620 1230 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 620 1200 0 0 {name=l140 lab=vss}
C {pfet.sym} 900 1200 0 0 {name=MRP1 spiceprefix=N model=pmos_lvt l=40e-9 nfin=4}
C {lab_pin.sym} 920 1170 0 0 {name=l141 lab=pbias}
C {lab_pin.sym} 880 1200 0 0 {name=l142 lab=pbias}
C {lab_pin.sym} 920 1230 0 0 {name=l143 lab=vdd}
C {lab_pin.sym} 920 1200 0 0 {name=l144 lab=vdd}
C {nfet.sym} 1200 1200 0 0 {name=MRN2 spiceprefix=N model=nmos_lvt l=40e-9 nfin=1}
C {lab_pin.sym} 1220 1170 0 0 {name=l145 lab=pbias}
C {lab_pin.sym} 1180 1200 0 0 {name=l146 lab=nbias}
C {lab_pin.sym} 1220 1230 0 0 {name=l147 lab=vss}
C {lab_pin.sym} 1220 1200 0 0 {name=l148 lab=vss}
C {pfet.sym} 1500 1200 0 0 {name=MRP2 spiceprefix=N model=pmos_lvt l=40e-9 nfin=4}
C {lab_pin.sym} 1520 1170 0 0 {name=l149 lab=pbias}
C {lab_pin.sym} 1480 1200 0 0 {name=l150 lab=pbias}
C {lab_pin.sym} 1520 1230 0 0 {name=l151 lab=vdd}
C {lab_pin.sym} 1520 1200 0 0 {name=l152 lab=vdd}
C {nfet.sym} 1800 1200 0 0 {name=MRN3 spiceprefix=N model=nmos_lvt l=40e-9 nfin=1}
C {lab_pin.sym} 1820 1170 0 0 {name=l153 lab=pbias}
C {lab_pin.sym} 1780 1200 0 0 {name=l154 lab=nbias}
C {lab_pin.sym} 1820 1230 0 0 {name=l155 lab=vss}
C {lab_pin.sym} 1820 1200 0 0 {name=l156 lab=vss}
C {pfet.sym} 2100 1200 0 0 {name=MRP3 spiceprefix=N model=pmos_lvt l=40e-9 nfin=4}
C {lab_pin.sym} 2120 1170 0 0 {name=l157 lab=pbias}
C {lab_pin.sym} 2080 1200 0 0 {name=l158 lab=pbias}
C {lab_pin.sym} 2120 1230 0 0 {name=l159 lab=vdd}
C {lab_pin.sym} 2120 1200 0 0 {name=l160 lab=vdd}
C {nfet.sym} 0 3300 0 0 {name=MRN4 spiceprefix=N model=nmos_lvt l=40e-9 nfin=1}
C {lab_pin.sym} 20 3270 0 0 {name=l339 lab=pbias}
C {lab_pin.sym} -20 3300 0 0 {name=l340 lab=nbias}
C {lab_pin.sym} 20 3330 0 0 {name=l341 lab=vss}
C {lab_pin.sym} 20 3300 0 0 {name=l342 lab=vss}
C {pfet.sym} 300 3300 0 0 {name=MRP4 spiceprefix=N model=pmos_lvt l=40e-9 nfin=4}
C {lab_pin.sym} 320 3270 0 0 {name=l343 lab=pbias}
C {lab_pin.sym} 280 3300 0 0 {name=l344 lab=pbias}
C {lab_pin.sym} 320 3330 0 0 {name=l345 lab=vdd}
C {lab_pin.sym} 320 3300 0 0 {name=l346 lab=vdd}
C {nfet.sym} 600 3300 0 0 {name=MRN5 spiceprefix=N model=nmos_lvt l=40e-9 nfin=1}
C {lab_pin.sym} 620 3270 0 0 {name=l347 lab=pbias}
C {lab_pin.sym} 580 3300 0 0 {name=l348 lab=nbias}
C {lab_pin.sym} 620 3330 0 0 {name=l349 lab=vss}
C {lab_pin.sym} 620 3300 0 0 {name=l350 lab=vss}
C {pfet.sym} 900 3300 0 0 {name=MRP5 spiceprefix=N model=pmos_lvt l=40e-9 nfin=4}
C {lab_pin.sym} 920 3270 0 0 {name=l351 lab=pbias}
C {lab_pin.sym} 880 3300 0 0 {name=l352 lab=pbias}
C {lab_pin.sym} 920 3330 0 0 {name=l353 lab=vdd}
C {lab_pin.sym} 920 3300 0 0 {name=l354 lab=vdd}
C {nfet.sym} 1200 3300 0 0 {name=MRN6 spiceprefix=N model=nmos_lvt l=40e-9 nfin=1}
C {lab_pin.sym} 1220 3270 0 0 {name=l355 lab=pbias}
C {lab_pin.sym} 1180 3300 0 0 {name=l356 lab=nbias}
C {lab_pin.sym} 1220 3330 0 0 {name=l357 lab=vss}
C {lab_pin.sym} 1220 3300 0 0 {name=l358 lab=vss}
C {pfet.sym} 1500 3300 0 0 {name=MRP6 spiceprefix=N model=pmos_lvt l=40e-9 nfin=4}
C {lab_pin.sym} 1520 3270 0 0 {name=l359 lab=pbias}
C {lab_pin.sym} 1480 3300 0 0 {name=l360 lab=pbias}
C {lab_pin.sym} 1520 3330 0 0 {name=l361 lab=vdd}
C {lab_pin.sym} 1520 3300 0 0 {name=l362 lab=vdd}
C {nfet.sym} 1800 3300 0 0 {name=MRN7 spiceprefix=N model=nmos_lvt l=40e-9 nfin=1}
C {lab_pin.sym} 1820 3270 0 0 {name=l363 lab=pbias}
C {lab_pin.sym} 1780 3300 0 0 {name=l364 lab=nbias}
C {lab_pin.sym} 1820 3330 0 0 {name=l365 lab=vss}
C {lab_pin.sym} 1820 3300 0 0 {name=l366 lab=vss}
C {pfet.sym} 2100 3300 0 0 {name=MRP7 spiceprefix=N model=pmos_lvt l=40e-9 nfin=4}
C {lab_pin.sym} 2120 3270 0 0 {name=l367 lab=pbias}
C {lab_pin.sym} 2080 3300 0 0 {name=l368 lab=pbias}
C {lab_pin.sym} 2120 3330 0 0 {name=l369 lab=vdd}
C {lab_pin.sym} 2120 3300 0 0 {name=l370 lab=vdd}
C {nfet.sym} 0 3600 0 0 {name=MRN8 spiceprefix=N model=nmos_lvt l=40e-9 nfin=1}
C {lab_pin.sym} 20 3570 0 0 {name=l371 lab=pbias}
C {lab_pin.sym} -20 3600 0 0 {name=l372 lab=nbias}
C {lab_pin.sym} 20 3630 0 0 {name=l373 lab=vss}
C {lab_pin.sym} 20 3600 0 0 {name=l374 lab=vss}
C {pfet.sym} 300 3600 0 0 {name=MRP8 spiceprefix=N model=pmos_lvt l=40e-9 nfin=4}
C {lab_pin.sym} 320 3570 0 0 {name=l375 lab=pbias}
C {lab_pin.sym} 280 3600 0 0 {name=l376 lab=pbias}
C {lab_pin.sym} 320 3630 0 0 {name=l377 lab=vdd}
C {lab_pin.sym} 320 3600 0 0 {name=l378 lab=vdd}
C {nfet.sym} 600 3600 0 0 {name=MRN9 spiceprefix=N model=nmos_lvt l=40e-9 nfin=1}
C {lab_pin.sym} 620 3570 0 0 {name=l379 lab=pbias}
C {lab_pin.sym} 580 3600 0 0 {name=l380 lab=nbias}
C {lab_pin.sym} 620 3630 0 0 {name=l381 lab=vss}
C {lab_pin.sym} 620 3600 0 0 {name=l382 lab=vss}
C {pfet.sym} 900 3600 0 0 {name=MRP9 spiceprefix=N model=pmos_lvt l=40e-9 nfin=4}
C {lab_pin.sym} 920 3570 0 0 {name=l383 lab=pbias}
C {lab_pin.sym} 880 3600 0 0 {name=l384 lab=pbias}
C {lab_pin.sym} 920 3630 0 0 {name=l385 lab=vdd}
C {lab_pin.sym} 920 3600 0 0 {name=l386 lab=vdd}
C {nfet.sym} 1200 3600 0 0 {name=MRN10 spiceprefix=N model=nmos_lvt l=40e-9 nfin=1}
C {lab_pin.sym} 1220 3570 0 0 {name=l387 lab=pbias}
C {lab_pin.sym} 1180 3600 0 0 {name=l388 lab=nbias}
C {lab_pin.sym} 1220 3630 0 0 {name=l389 lab=vss}
C {lab_pin.sym} 1220 3600 0 0 {name=l390 lab=vss}
C {pfet.sym} 1500 3600 0 0 {name=MRP10 spiceprefix=N model=pmos_lvt l=40e-9 nfin=4}
C {lab_pin.sym} 1520 3570 0 0 {name=l391 lab=pbias}
C {lab_pin.sym} 1480 3600 0 0 {name=l392 lab=pbias}
C {lab_pin.sym} 1520 3630 0 0 {name=l393 lab=vdd}
C {lab_pin.sym} 1520 3600 0 0 {name=l394 lab=vdd}
C {nfet.sym} 1800 3600 0 0 {name=MRN11 spiceprefix=N model=nmos_lvt l=40e-9 nfin=1}
C {lab_pin.sym} 1820 3570 0 0 {name=l395 lab=pbias}
C {lab_pin.sym} 1780 3600 0 0 {name=l396 lab=nbias}
C {lab_pin.sym} 1820 3630 0 0 {name=l397 lab=vss}
C {lab_pin.sym} 1820 3600 0 0 {name=l398 lab=vss}
C {pfet.sym} 2100 3600 0 0 {name=MRP11 spiceprefix=N model=pmos_lvt l=40e-9 nfin=4}
C {lab_pin.sym} 2120 3570 0 0 {name=l399 lab=pbias}
C {lab_pin.sym} 2080 3600 0 0 {name=l400 lab=pbias}
C {lab_pin.sym} 2120 3630 0 0 {name=l401 lab=vdd}
C {lab_pin.sym} 2120 3600 0 0 {name=l402 lab=vdd}
C {nfet.sym} 0 3900 0 0 {name=MRN12 spiceprefix=N model=nmos_lvt l=40e-9 nfin=1}
C {lab_pin.sym} 20 3870 0 0 {name=l403 lab=pbias}
C {lab_pin.sym} -20 3900 0 0 {name=l404 lab=nbias}
C {lab_pin.sym} 20 3930 0 0 {name=l405 lab=vss}
C {lab_pin.sym} 20 3900 0 0 {name=l406 lab=vss}
C {pfet.sym} 300 3900 0 0 {name=MRP12 spiceprefix=N model=pmos_lvt l=40e-9 nfin=4}
C {lab_pin.sym} 320 3870 0 0 {name=l407 lab=pbias}
C {lab_pin.sym} 280 3900 0 0 {name=l408 lab=pbias}
C {lab_pin.sym} 320 3930 0 0 {name=l409 lab=vdd}
C {lab_pin.sym} 320 3900 0 0 {name=l410 lab=vdd}
C {nfet.sym} 600 3900 0 0 {name=MRN13 spiceprefix=N model=nmos_lvt l=40e-9 nfin=1}
C {lab_pin.sym} 620 3870 0 0 {name=l411 lab=pbias}
C {lab_pin.sym} 580 3900 0 0 {name=l412 lab=nbias}
C {lab_pin.sym} 620 3930 0 0 {name=l413 lab=vss}
C {lab_pin.sym} 620 3900 0 0 {name=l414 lab=vss}
C {pfet.sym} 900 3900 0 0 {name=MRP13 spiceprefix=N model=pmos_lvt l=40e-9 nfin=4}
C {lab_pin.sym} 920 3870 0 0 {name=l415 lab=pbias}
C {lab_pin.sym} 880 3900 0 0 {name=l416 lab=pbias}
C {lab_pin.sym} 920 3930 0 0 {name=l417 lab=vdd}
C {lab_pin.sym} 920 3900 0 0 {name=l418 lab=vdd}
C {nfet.sym} 1200 3900 0 0 {name=MRN14 spiceprefix=N model=nmos_lvt l=40e-9 nfin=1}
C {lab_pin.sym} 1220 3870 0 0 {name=l419 lab=pbias}
C {lab_pin.sym} 1180 3900 0 0 {name=l420 lab=nbias}
C {lab_pin.sym} 1220 3930 0 0 {name=l421 lab=vss}
C {lab_pin.sym} 1220 3900 0 0 {name=l422 lab=vss}
C {pfet.sym} 1500 3900 0 0 {name=MRP14 spiceprefix=N model=pmos_lvt l=40e-9 nfin=4}
C {lab_pin.sym} 1520 3870 0 0 {name=l423 lab=pbias}
C {lab_pin.sym} 1480 3900 0 0 {name=l424 lab=pbias}
C {lab_pin.sym} 1520 3930 0 0 {name=l425 lab=vdd}
C {lab_pin.sym} 1520 3900 0 0 {name=l426 lab=vdd}
C {nfet.sym} 1800 3900 0 0 {name=MRN15 spiceprefix=N model=nmos_lvt l=40e-9 nfin=1}
C {lab_pin.sym} 1820 3870 0 0 {name=l427 lab=pbias}
C {lab_pin.sym} 1780 3900 0 0 {name=l428 lab=nbias}
C {lab_pin.sym} 1820 3930 0 0 {name=l429 lab=vss}
C {lab_pin.sym} 1820 3900 0 0 {name=l430 lab=vss}
C {pfet.sym} 2100 3900 0 0 {name=MRP15 spiceprefix=N model=pmos_lvt l=40e-9 nfin=4}
C {lab_pin.sym} 2120 3870 0 0 {name=l431 lab=pbias}
C {lab_pin.sym} 2080 3900 0 0 {name=l432 lab=pbias}
C {lab_pin.sym} 2120 3930 0 0 {name=l433 lab=vdd}
C {lab_pin.sym} 2120 3900 0 0 {name=l434 lab=vdd}
C {pfet.sym} 0 1500 0 0 {name=MUP0 spiceprefix=N model=pmos_lvt l=40e-9 nfin=4}
C {lab_pin.sym} 20 1470 0 0 {name=l161 lab=us}
C {lab_pin.sym} -20 1500 0 0 {name=l162 lab=pbias}
C {lab_pin.sym} 20 1530 0 0 {name=l163 lab=vdd}
C {lab_pin.sym} 20 1500 0 0 {name=l164 lab=vdd}
T {up unit, 5 uA, l twice minimum for flicker} 30 1545 0 0 0.15 0.15 {}
C {nfet.sym} 300 1500 0 0 {name=MDN0 spiceprefix=N model=nmos_lvt l=40e-9 nfin=1}
C {lab_pin.sym} 320 1470 0 0 {name=l165 lab=ds}
C {lab_pin.sym} 280 1500 0 0 {name=l166 lab=nbias}
C {lab_pin.sym} 320 1530 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 320 1500 0 0 {name=l168 lab=vss}
T {down unit, the cgm_bias unit mirror} 330 1545 0 0 0.15 0.15 {}
C {pfet.sym} 600 1500 0 0 {name=MUP1 spiceprefix=N model=pmos_lvt l=40e-9 nfin=4}
C {lab_pin.sym} 620 1470 0 0 {name=l169 lab=us}
C {lab_pin.sym} 580 1500 0 0 {name=l170 lab=pg0}
C {lab_pin.sym} 620 1530 0 0 {name=l171 lab=vdd}
C {lab_pin.sym} 620 1500 0 0 {name=l172 lab=vdd}
C {nfet.sym} 900 1500 0 0 {name=MDN1 spiceprefix=N model=nmos_lvt l=40e-9 nfin=1}
C {lab_pin.sym} 920 1470 0 0 {name=l173 lab=ds}
C {lab_pin.sym} 880 1500 0 0 {name=l174 lab=ng0}
C {lab_pin.sym} 920 1530 0 0 {name=l175 lab=vss}
C {lab_pin.sym} 920 1500 0 0 {name=l176 lab=vss}
C {pfet.sym} 1200 1500 0 0 {name=MUP2 spiceprefix=N model=pmos_lvt l=40e-9 nfin=4}
C {lab_pin.sym} 1220 1470 0 0 {name=l177 lab=us}
C {lab_pin.sym} 1180 1500 0 0 {name=l178 lab=pg1}
C {lab_pin.sym} 1220 1530 0 0 {name=l179 lab=vdd}
C {lab_pin.sym} 1220 1500 0 0 {name=l180 lab=vdd}
C {nfet.sym} 1500 1500 0 0 {name=MDN2 spiceprefix=N model=nmos_lvt l=40e-9 nfin=1}
C {lab_pin.sym} 1520 1470 0 0 {name=l181 lab=ds}
C {lab_pin.sym} 1480 1500 0 0 {name=l182 lab=ng1}
C {lab_pin.sym} 1520 1530 0 0 {name=l183 lab=vss}
C {lab_pin.sym} 1520 1500 0 0 {name=l184 lab=vss}
C {pfet.sym} 1800 1500 0 0 {name=MUP3 spiceprefix=N model=pmos_lvt l=40e-9 nfin=4}
C {lab_pin.sym} 1820 1470 0 0 {name=l185 lab=us}
C {lab_pin.sym} 1780 1500 0 0 {name=l186 lab=pg1}
C {lab_pin.sym} 1820 1530 0 0 {name=l187 lab=vdd}
C {lab_pin.sym} 1820 1500 0 0 {name=l188 lab=vdd}
C {nfet.sym} 2100 1500 0 0 {name=MDN3 spiceprefix=N model=nmos_lvt l=40e-9 nfin=1}
C {lab_pin.sym} 2120 1470 0 0 {name=l189 lab=ds}
C {lab_pin.sym} 2080 1500 0 0 {name=l190 lab=ng1}
C {lab_pin.sym} 2120 1530 0 0 {name=l191 lab=vss}
C {lab_pin.sym} 2120 1500 0 0 {name=l192 lab=vss}
C {pfet.sym} 0 1800 0 0 {name=MUP4 spiceprefix=N model=pmos_lvt l=40e-9 nfin=4}
C {lab_pin.sym} 20 1770 0 0 {name=l193 lab=us}
C {lab_pin.sym} -20 1800 0 0 {name=l194 lab=pg2}
C {lab_pin.sym} 20 1830 0 0 {name=l195 lab=vdd}
C {lab_pin.sym} 20 1800 0 0 {name=l196 lab=vdd}
C {nfet.sym} 300 1800 0 0 {name=MDN4 spiceprefix=N model=nmos_lvt l=40e-9 nfin=1}
C {lab_pin.sym} 320 1770 0 0 {name=l197 lab=ds}
C {lab_pin.sym} 280 1800 0 0 {name=l198 lab=ng2}
C {lab_pin.sym} 320 1830 0 0 {name=l199 lab=vss}
C {lab_pin.sym} 320 1800 0 0 {name=l200 lab=vss}
C {pfet.sym} 600 1800 0 0 {name=MUP5 spiceprefix=N model=pmos_lvt l=40e-9 nfin=4}
C {lab_pin.sym} 620 1770 0 0 {name=l201 lab=us}
C {lab_pin.sym} 580 1800 0 0 {name=l202 lab=pg2}
C {lab_pin.sym} 620 1830 0 0 {name=l203 lab=vdd}
C {lab_pin.sym} 620 1800 0 0 {name=l204 lab=vdd}
C {nfet.sym} 900 1800 0 0 {name=MDN5 spiceprefix=N model=nmos_lvt l=40e-9 nfin=1}
C {lab_pin.sym} 920 1770 0 0 {name=l205 lab=ds}
C {lab_pin.sym} 880 1800 0 0 {name=l206 lab=ng2}
C {lab_pin.sym} 920 1830 0 0 {name=l207 lab=vss}
C {lab_pin.sym} 920 1800 0 0 {name=l208 lab=vss}
C {pfet.sym} 1200 1800 0 0 {name=MUP6 spiceprefix=N model=pmos_lvt l=40e-9 nfin=4}
C {lab_pin.sym} 1220 1770 0 0 {name=l209 lab=us}
C {lab_pin.sym} 1180 1800 0 0 {name=l210 lab=pg2}
C {lab_pin.sym} 1220 1830 0 0 {name=l211 lab=vdd}
C {lab_pin.sym} 1220 1800 0 0 {name=l212 lab=vdd}
C {nfet.sym} 1500 1800 0 0 {name=MDN6 spiceprefix=N model=nmos_lvt l=40e-9 nfin=1}
C {lab_pin.sym} 1520 1770 0 0 {name=l213 lab=ds}
C {lab_pin.sym} 1480 1800 0 0 {name=l214 lab=ng2}
C {lab_pin.sym} 1520 1830 0 0 {name=l215 lab=vss}
C {lab_pin.sym} 1520 1800 0 0 {name=l216 lab=vss}
C {pfet.sym} 1800 1800 0 0 {name=MUP7 spiceprefix=N model=pmos_lvt l=40e-9 nfin=4}
C {lab_pin.sym} 1820 1770 0 0 {name=l217 lab=us}
C {lab_pin.sym} 1780 1800 0 0 {name=l218 lab=pg2}
C {lab_pin.sym} 1820 1830 0 0 {name=l219 lab=vdd}
C {lab_pin.sym} 1820 1800 0 0 {name=l220 lab=vdd}
C {nfet.sym} 2100 1800 0 0 {name=MDN7 spiceprefix=N model=nmos_lvt l=40e-9 nfin=1}
C {lab_pin.sym} 2120 1770 0 0 {name=l221 lab=ds}
C {lab_pin.sym} 2080 1800 0 0 {name=l222 lab=ng2}
C {lab_pin.sym} 2120 1830 0 0 {name=l223 lab=vss}
C {lab_pin.sym} 2120 1800 0 0 {name=l224 lab=vss}
C {pfet.sym} 0 2100 0 0 {name=MUP8 spiceprefix=N model=pmos_lvt l=40e-9 nfin=4}
C {lab_pin.sym} 20 2070 0 0 {name=l225 lab=us}
C {lab_pin.sym} -20 2100 0 0 {name=l226 lab=pg3}
C {lab_pin.sym} 20 2130 0 0 {name=l227 lab=vdd}
C {lab_pin.sym} 20 2100 0 0 {name=l228 lab=vdd}
C {nfet.sym} 300 2100 0 0 {name=MDN8 spiceprefix=N model=nmos_lvt l=40e-9 nfin=1}
C {lab_pin.sym} 320 2070 0 0 {name=l229 lab=ds}
C {lab_pin.sym} 280 2100 0 0 {name=l230 lab=ng3}
C {lab_pin.sym} 320 2130 0 0 {name=l231 lab=vss}
C {lab_pin.sym} 320 2100 0 0 {name=l232 lab=vss}
C {pfet.sym} 600 2100 0 0 {name=MUP9 spiceprefix=N model=pmos_lvt l=40e-9 nfin=4}
C {lab_pin.sym} 620 2070 0 0 {name=l233 lab=us}
C {lab_pin.sym} 580 2100 0 0 {name=l234 lab=pg3}
C {lab_pin.sym} 620 2130 0 0 {name=l235 lab=vdd}
C {lab_pin.sym} 620 2100 0 0 {name=l236 lab=vdd}
C {nfet.sym} 900 2100 0 0 {name=MDN9 spiceprefix=N model=nmos_lvt l=40e-9 nfin=1}
C {lab_pin.sym} 920 2070 0 0 {name=l237 lab=ds}
C {lab_pin.sym} 880 2100 0 0 {name=l238 lab=ng3}
C {lab_pin.sym} 920 2130 0 0 {name=l239 lab=vss}
C {lab_pin.sym} 920 2100 0 0 {name=l240 lab=vss}
C {pfet.sym} 1200 2100 0 0 {name=MUP10 spiceprefix=N model=pmos_lvt l=40e-9 nfin=4}
C {lab_pin.sym} 1220 2070 0 0 {name=l241 lab=us}
C {lab_pin.sym} 1180 2100 0 0 {name=l242 lab=pg3}
C {lab_pin.sym} 1220 2130 0 0 {name=l243 lab=vdd}
C {lab_pin.sym} 1220 2100 0 0 {name=l244 lab=vdd}
C {nfet.sym} 1500 2100 0 0 {name=MDN10 spiceprefix=N model=nmos_lvt l=40e-9 nfin=1}
C {lab_pin.sym} 1520 2070 0 0 {name=l245 lab=ds}
C {lab_pin.sym} 1480 2100 0 0 {name=l246 lab=ng3}
C {lab_pin.sym} 1520 2130 0 0 {name=l247 lab=vss}
C {lab_pin.sym} 1520 2100 0 0 {name=l248 lab=vss}
C {pfet.sym} 1800 2100 0 0 {name=MUP11 spiceprefix=N model=pmos_lvt l=40e-9 nfin=4}
C {lab_pin.sym} 1820 2070 0 0 {name=l249 lab=us}
C {lab_pin.sym} 1780 2100 0 0 {name=l250 lab=pg3}
C {lab_pin.sym} 1820 2130 0 0 {name=l251 lab=vdd}
C {lab_pin.sym} 1820 2100 0 0 {name=l252 lab=vdd}
C {nfet.sym} 2100 2100 0 0 {name=MDN11 spiceprefix=N model=nmos_lvt l=40e-9 nfin=1}
C {lab_pin.sym} 2120 2070 0 0 {name=l253 lab=ds}
C {lab_pin.sym} 2080 2100 0 0 {name=l254 lab=ng3}
C {lab_pin.sym} 2120 2130 0 0 {name=l255 lab=vss}
C {lab_pin.sym} 2120 2100 0 0 {name=l256 lab=vss}
C {pfet.sym} 0 2400 0 0 {name=MUP12 spiceprefix=N model=pmos_lvt l=40e-9 nfin=4}
C {lab_pin.sym} 20 2370 0 0 {name=l257 lab=us}
C {lab_pin.sym} -20 2400 0 0 {name=l258 lab=pg3}
C {lab_pin.sym} 20 2430 0 0 {name=l259 lab=vdd}
C {lab_pin.sym} 20 2400 0 0 {name=l260 lab=vdd}
C {nfet.sym} 300 2400 0 0 {name=MDN12 spiceprefix=N model=nmos_lvt l=40e-9 nfin=1}
C {lab_pin.sym} 320 2370 0 0 {name=l261 lab=ds}
C {lab_pin.sym} 280 2400 0 0 {name=l262 lab=ng3}
C {lab_pin.sym} 320 2430 0 0 {name=l263 lab=vss}
C {lab_pin.sym} 320 2400 0 0 {name=l264 lab=vss}
C {pfet.sym} 600 2400 0 0 {name=MUP13 spiceprefix=N model=pmos_lvt l=40e-9 nfin=4}
C {lab_pin.sym} 620 2370 0 0 {name=l265 lab=us}
C {lab_pin.sym} 580 2400 0 0 {name=l266 lab=pg3}
C {lab_pin.sym} 620 2430 0 0 {name=l267 lab=vdd}
C {lab_pin.sym} 620 2400 0 0 {name=l268 lab=vdd}
C {nfet.sym} 900 2400 0 0 {name=MDN13 spiceprefix=N model=nmos_lvt l=40e-9 nfin=1}
C {lab_pin.sym} 920 2370 0 0 {name=l269 lab=ds}
C {lab_pin.sym} 880 2400 0 0 {name=l270 lab=ng3}
C {lab_pin.sym} 920 2430 0 0 {name=l271 lab=vss}
C {lab_pin.sym} 920 2400 0 0 {name=l272 lab=vss}
C {pfet.sym} 1200 2400 0 0 {name=MUP14 spiceprefix=N model=pmos_lvt l=40e-9 nfin=4}
C {lab_pin.sym} 1220 2370 0 0 {name=l273 lab=us}
C {lab_pin.sym} 1180 2400 0 0 {name=l274 lab=pg3}
C {lab_pin.sym} 1220 2430 0 0 {name=l275 lab=vdd}
C {lab_pin.sym} 1220 2400 0 0 {name=l276 lab=vdd}
C {nfet.sym} 1500 2400 0 0 {name=MDN14 spiceprefix=N model=nmos_lvt l=40e-9 nfin=1}
C {lab_pin.sym} 1520 2370 0 0 {name=l277 lab=ds}
C {lab_pin.sym} 1480 2400 0 0 {name=l278 lab=ng3}
C {lab_pin.sym} 1520 2430 0 0 {name=l279 lab=vss}
C {lab_pin.sym} 1520 2400 0 0 {name=l280 lab=vss}
C {pfet.sym} 1800 2400 0 0 {name=MUP15 spiceprefix=N model=pmos_lvt l=40e-9 nfin=4}
C {lab_pin.sym} 1820 2370 0 0 {name=l281 lab=us}
C {lab_pin.sym} 1780 2400 0 0 {name=l282 lab=pg3}
C {lab_pin.sym} 1820 2430 0 0 {name=l283 lab=vdd}
C {lab_pin.sym} 1820 2400 0 0 {name=l284 lab=vdd}
C {nfet.sym} 2100 2400 0 0 {name=MDN15 spiceprefix=N model=nmos_lvt l=40e-9 nfin=1}
C {lab_pin.sym} 2120 2370 0 0 {name=l285 lab=ds}
C {lab_pin.sym} 2080 2400 0 0 {name=l286 lab=ng3}
C {lab_pin.sym} 2120 2430 0 0 {name=l287 lab=vss}
C {lab_pin.sym} 2120 2400 0 0 {name=l288 lab=vss}
C {pfet.sym} 0 2700 0 0 {name=MSUO spiceprefix=N model=pmos_lvt l=20e-9 nfin=10}
C {lab_pin.sym} 20 2670 0 0 {name=l289 lab=out}
C {lab_pin.sym} -20 2700 0 0 {name=l290 lab=upb}
C {lab_pin.sym} 20 2730 0 0 {name=l291 lab=us}
C {lab_pin.sym} 20 2700 0 0 {name=l292 lab=vdd}
T {up to out, 80 uA at code 15} 30 2745 0 0 0.15 0.15 {}
C {pfet.sym} 300 2700 0 0 {name=MSUD spiceprefix=N model=pmos_lvt l=20e-9 nfin=10}
C {lab_pin.sym} 320 2670 0 0 {name=l293 lab=dump}
C {lab_pin.sym} 280 2700 0 0 {name=l294 lab=up}
C {lab_pin.sym} 320 2730 0 0 {name=l295 lab=us}
C {lab_pin.sym} 320 2700 0 0 {name=l296 lab=vdd}
T {up to dump} 330 2745 0 0 0.15 0.15 {}
C {nfet.sym} 600 2700 0 0 {name=MSDO spiceprefix=N model=nmos_lvt l=20e-9 nfin=8}
C {lab_pin.sym} 620 2670 0 0 {name=l297 lab=out}
C {lab_pin.sym} 580 2700 0 0 {name=l298 lab=dn}
C {lab_pin.sym} 620 2730 0 0 {name=l299 lab=ds}
C {lab_pin.sym} 620 2700 0 0 {name=l300 lab=vss}
T {down from out} 630 2745 0 0 0.15 0.15 {}
C {nfet.sym} 900 2700 0 0 {name=MSDD spiceprefix=N model=nmos_lvt l=20e-9 nfin=8}
C {lab_pin.sym} 920 2670 0 0 {name=l301 lab=dump}
C {lab_pin.sym} 880 2700 0 0 {name=l302 lab=dnb}
C {lab_pin.sym} 920 2730 0 0 {name=l303 lab=ds}
C {lab_pin.sym} 920 2700 0 0 {name=l304 lab=vss}
T {down from dump} 930 2745 0 0 0.15 0.15 {}
C {nfet.sym} 1200 2700 0 0 {name=MTL0 spiceprefix=N model=nmos_lvt l=40e-9 nfin=1}
C {lab_pin.sym} 1220 2670 0 0 {name=l305 lab=tail}
C {lab_pin.sym} 1180 2700 0 0 {name=l306 lab=nbias}
C {lab_pin.sym} 1220 2730 0 0 {name=l307 lab=vss}
C {lab_pin.sym} 1220 2700 0 0 {name=l308 lab=vss}
T {follower tail, 4 units} 1230 2745 0 0 0.15 0.15 {}
C {nfet.sym} 1500 2700 0 0 {name=MTL1 spiceprefix=N model=nmos_lvt l=40e-9 nfin=1}
C {lab_pin.sym} 1520 2670 0 0 {name=l309 lab=tail}
C {lab_pin.sym} 1480 2700 0 0 {name=l310 lab=nbias}
C {lab_pin.sym} 1520 2730 0 0 {name=l311 lab=vss}
C {lab_pin.sym} 1520 2700 0 0 {name=l312 lab=vss}
C {nfet.sym} 1800 2700 0 0 {name=MTL2 spiceprefix=N model=nmos_lvt l=40e-9 nfin=1}
C {lab_pin.sym} 1820 2670 0 0 {name=l313 lab=tail}
C {lab_pin.sym} 1780 2700 0 0 {name=l314 lab=nbias}
C {lab_pin.sym} 1820 2730 0 0 {name=l315 lab=vss}
C {lab_pin.sym} 1820 2700 0 0 {name=l316 lab=vss}
C {nfet.sym} 2100 2700 0 0 {name=MTL3 spiceprefix=N model=nmos_lvt l=40e-9 nfin=1}
C {lab_pin.sym} 2120 2670 0 0 {name=l317 lab=tail}
C {lab_pin.sym} 2080 2700 0 0 {name=l318 lab=nbias}
C {lab_pin.sym} 2120 2730 0 0 {name=l319 lab=vss}
C {lab_pin.sym} 2120 2700 0 0 {name=l320 lab=vss}
C {nfet.sym} 0 3000 0 0 {name=MFA spiceprefix=N model=nmos_slvt l=20e-9 nfin=4}
C {lab_pin.sym} 20 2970 0 0 {name=l321 lab=fa}
C {lab_pin.sym} -20 3000 0 0 {name=l322 lab=out}
C {lab_pin.sym} 20 3030 0 0 {name=l323 lab=tail}
C {lab_pin.sym} 20 3000 0 0 {name=l324 lab=vss}
T {slvt pair keeps working at vc = 0.3 V} 30 3045 0 0 0.15 0.15 {}
C {nfet.sym} 300 3000 0 0 {name=MFB spiceprefix=N model=nmos_slvt l=20e-9 nfin=4}
C {lab_pin.sym} 320 2970 0 0 {name=l325 lab=dump}
C {lab_pin.sym} 280 3000 0 0 {name=l326 lab=dump}
C {lab_pin.sym} 320 3030 0 0 {name=l327 lab=tail}
C {lab_pin.sym} 320 3000 0 0 {name=l328 lab=vss}
C {pfet.sym} 600 3000 0 0 {name=MFC spiceprefix=N model=pmos_lvt l=20e-9 nfin=2}
C {lab_pin.sym} 620 2970 0 0 {name=l329 lab=fa}
C {lab_pin.sym} 580 3000 0 0 {name=l330 lab=fa}
C {lab_pin.sym} 620 3030 0 0 {name=l331 lab=vdd}
C {lab_pin.sym} 620 3000 0 0 {name=l332 lab=vdd}
T {mirror load} 630 3045 0 0 0.15 0.15 {}
C {pfet.sym} 900 3000 0 0 {name=MFD spiceprefix=N model=pmos_lvt l=20e-9 nfin=2}
C {lab_pin.sym} 920 2970 0 0 {name=l333 lab=dump}
C {lab_pin.sym} 880 3000 0 0 {name=l334 lab=fa}
C {lab_pin.sym} 920 3030 0 0 {name=l335 lab=vdd}
C {lab_pin.sym} 920 3000 0 0 {name=l336 lab=vdd}
C {capa.sym} 1200 3000 0 0 {name=CD value=\{200e-15*cscale\} footprint=1206 device="ceramic capacitor" m=1}
C {lab_pin.sym} 1200 2970 0 0 {name=l337 lab=dump}
C {lab_pin.sym} 1200 3030 0 0 {name=l338 lab=vss}
T {holds dump through long pulses} 1230 3045 0 0 0.15 0.15 {}
T {Steered-off current goes to dump, which a unity follower holds at out. Both} -400 -200 0 0 0.25 0.25 {}
T {source drains then stay at vc whichever way they steer, so no charge is} -400 -240 0 0 0.25 0.25 {}
T {shared onto out at a switch edge.} -400 -280 0 0 0.25 0.25 {}
