v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=ref}
C {ipin.sym} -400 40 0 0 {name=p2 lab=div}
C {ipin.sym} -400 80 0 0 {name=p3 lab=en}
C {opin.sym} -400 120 0 0 {name=p4 lab=up}
C {opin.sym} -400 160 0 0 {name=p5 lab=upb}
C {opin.sym} -400 200 0 0 {name=p6 lab=dn}
C {opin.sym} -400 240 0 0 {name=p7 lab=dnb}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 320 0 0 {name=p9 lab=vss}
C {pfet.sym} 0 0 0 0 {name=MR1 spiceprefix=N model=pmos_lvt l=20e-9 nfin=2}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=up_x_a}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=rst}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {state node: set while the clock is low, cleared by rst} 30 45 0 0 0.15 0.15 {}
C {pfet.sym} 300 0 0 0 {name=MR2 spiceprefix=N model=pmos_lvt l=20e-9 nfin=2}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=up_x}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=ref}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=up_x_a}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vdd}
C {nfet.sym} 600 0 0 0 {name=MR3 spiceprefix=N model=nmos_lvt l=20e-9 nfin=3}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=up_x}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=rst}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vss}
C {pfet.sym} 900 0 0 0 {name=MRXIP spiceprefix=N model=pmos_lvt l=20e-9 nfin=1}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=up_x_k}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=up_x}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=vdd}
T {state keeper} 930 45 0 0 0.15 0.15 {}
C {nfet.sym} 1200 0 0 0 {name=MRXIN spiceprefix=N model=nmos_lvt l=20e-9 nfin=1}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=up_x_k}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=up_x}
C {lab_pin.sym} 1220 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=vss}
C {pfet.sym} 1500 0 0 0 {name=MRXKP spiceprefix=N model=pmos_lvt l=40e-9 nfin=1}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 lab=up_x}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=up_x_k}
C {lab_pin.sym} 1520 30 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=vdd}
T {weak: holds the state through long pull-in pulses} 1530 45 0 0 0.15 0.15 {}
C {nfet.sym} 1800 0 0 0 {name=MRXKN spiceprefix=N model=nmos_lvt l=40e-9 nfin=1}
C {lab_pin.sym} 1820 -30 0 0 {name=l25 lab=up_x}
C {lab_pin.sym} 1780 0 0 0 {name=l26 lab=up_x_k}
C {lab_pin.sym} 1820 30 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 1820 0 0 0 {name=l28 lab=vss}
C {pfet.sym} 2100 0 0 0 {name=MR4 spiceprefix=N model=pmos_lvt l=20e-9 nfin=3}
C {lab_pin.sym} 2120 -30 0 0 {name=l29 lab=up_y}
C {lab_pin.sym} 2080 0 0 0 {name=l30 lab=up_x}
C {lab_pin.sym} 2120 30 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 2120 0 0 0 {name=l32 lab=vdd}
T {output node: cleared only through the state} 2130 45 0 0 0.15 0.15 {}
C {nfet.sym} 0 300 0 0 {name=MR5 spiceprefix=N model=nmos_lvt l=20e-9 nfin=2}
C {lab_pin.sym} 20 270 0 0 {name=l33 lab=up_y}
C {lab_pin.sym} -20 300 0 0 {name=l34 lab=ref}
C {lab_pin.sym} 20 330 0 0 {name=l35 lab=up_y_s}
C {lab_pin.sym} 20 300 0 0 {name=l36 lab=vss}
C {nfet.sym} 300 300 0 0 {name=MR6 spiceprefix=N model=nmos_lvt l=20e-9 nfin=2}
C {lab_pin.sym} 320 270 0 0 {name=l37 lab=up_y_s}
C {lab_pin.sym} 280 300 0 0 {name=l38 lab=up_x}
C {lab_pin.sym} 320 330 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 320 300 0 0 {name=l40 lab=vss}
C {pfet.sym} 600 300 0 0 {name=MROP spiceprefix=N model=pmos_lvt l=20e-9 nfin=3}
C {lab_pin.sym} 620 270 0 0 {name=l41 lab=up}
C {lab_pin.sym} 580 300 0 0 {name=l42 lab=up_y}
C {lab_pin.sym} 620 330 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 620 300 0 0 {name=l44 lab=vdd}
T {drives two steering gates in cp} 630 345 0 0 0.15 0.15 {}
C {nfet.sym} 900 300 0 0 {name=MRON spiceprefix=N model=nmos_lvt l=20e-9 nfin=3}
C {lab_pin.sym} 920 270 0 0 {name=l45 lab=up}
C {lab_pin.sym} 880 300 0 0 {name=l46 lab=up_y}
C {lab_pin.sym} 920 330 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 920 300 0 0 {name=l48 lab=vss}
C {pfet.sym} 1200 300 0 0 {name=MRYKP spiceprefix=N model=pmos_lvt l=40e-9 nfin=1}
C {lab_pin.sym} 1220 270 0 0 {name=l49 lab=up_y}
C {lab_pin.sym} 1180 300 0 0 {name=l50 lab=up}
C {lab_pin.sym} 1220 330 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 1220 300 0 0 {name=l52 lab=vdd}
T {weak keeper on the output node} 1230 345 0 0 0.15 0.15 {}
C {nfet.sym} 1500 300 0 0 {name=MRYKN spiceprefix=N model=nmos_lvt l=40e-9 nfin=1}
C {lab_pin.sym} 1520 270 0 0 {name=l53 lab=up_y}
C {lab_pin.sym} 1480 300 0 0 {name=l54 lab=up}
C {lab_pin.sym} 1520 330 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1520 300 0 0 {name=l56 lab=vss}
C {nfet.sym} 1800 300 0 0 {name=MRTN spiceprefix=N model=nmos_lvt l=20e-9 nfin=3}
C {lab_pin.sym} 1820 270 0 0 {name=l57 lab=upb}
C {lab_pin.sym} 1780 300 0 0 {name=l58 lab=vdd}
C {lab_pin.sym} 1820 330 0 0 {name=l59 lab=up_y}
C {lab_pin.sym} 1820 300 0 0 {name=l60 lab=vss}
T {pass gate matches the inverter delay on the complement} 1830 345 0 0 0.15 0.15 {}
C {pfet.sym} 2100 300 0 0 {name=MRTP spiceprefix=N model=pmos_lvt l=20e-9 nfin=3}
C {lab_pin.sym} 2120 270 0 0 {name=l61 lab=upb}
C {lab_pin.sym} 2080 300 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 2120 330 0 0 {name=l63 lab=up_y}
C {lab_pin.sym} 2120 300 0 0 {name=l64 lab=vdd}
C {pfet.sym} 0 600 0 0 {name=MD1 spiceprefix=N model=pmos_lvt l=20e-9 nfin=2}
C {lab_pin.sym} 20 570 0 0 {name=l65 lab=dn_x_a}
C {lab_pin.sym} -20 600 0 0 {name=l66 lab=rst}
C {lab_pin.sym} 20 630 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 20 600 0 0 {name=l68 lab=vdd}
C {pfet.sym} 300 600 0 0 {name=MD2 spiceprefix=N model=pmos_lvt l=20e-9 nfin=2}
C {lab_pin.sym} 320 570 0 0 {name=l69 lab=dn_x}
C {lab_pin.sym} 280 600 0 0 {name=l70 lab=div}
C {lab_pin.sym} 320 630 0 0 {name=l71 lab=dn_x_a}
C {lab_pin.sym} 320 600 0 0 {name=l72 lab=vdd}
C {nfet.sym} 600 600 0 0 {name=MD3 spiceprefix=N model=nmos_lvt l=20e-9 nfin=3}
C {lab_pin.sym} 620 570 0 0 {name=l73 lab=dn_x}
C {lab_pin.sym} 580 600 0 0 {name=l74 lab=rst}
C {lab_pin.sym} 620 630 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 620 600 0 0 {name=l76 lab=vss}
C {pfet.sym} 900 600 0 0 {name=MDXIP spiceprefix=N model=pmos_lvt l=20e-9 nfin=1}
C {lab_pin.sym} 920 570 0 0 {name=l77 lab=dn_x_k}
C {lab_pin.sym} 880 600 0 0 {name=l78 lab=dn_x}
C {lab_pin.sym} 920 630 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 920 600 0 0 {name=l80 lab=vdd}
C {nfet.sym} 1200 600 0 0 {name=MDXIN spiceprefix=N model=nmos_lvt l=20e-9 nfin=1}
C {lab_pin.sym} 1220 570 0 0 {name=l81 lab=dn_x_k}
C {lab_pin.sym} 1180 600 0 0 {name=l82 lab=dn_x}
C {lab_pin.sym} 1220 630 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 1220 600 0 0 {name=l84 lab=vss}
C {pfet.sym} 1500 600 0 0 {name=MDXKP spiceprefix=N model=pmos_lvt l=40e-9 nfin=1}
C {lab_pin.sym} 1520 570 0 0 {name=l85 lab=dn_x}
C {lab_pin.sym} 1480 600 0 0 {name=l86 lab=dn_x_k}
C {lab_pin.sym} 1520 630 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 1520 600 0 0 {name=l88 lab=vdd}
C {nfet.sym} 1800 600 0 0 {name=MDXKN spiceprefix=N model=nmos_lvt l=40e-9 nfin=1}
C {lab_pin.sym} 1820 570 0 0 {name=l89 lab=dn_x}
C {lab_pin.sym} 1780 600 0 0 {name=l90 lab=dn_x_k}
C {lab_pin.sym} 1820 630 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 1820 600 0 0 {name=l92 lab=vss}
C {pfet.sym} 2100 600 0 0 {name=MD4 spiceprefix=N model=pmos_lvt l=20e-9 nfin=3}
C {lab_pin.sym} 2120 570 0 0 {name=l93 lab=dn_y}
C {lab_pin.sym} 2080 600 0 0 {name=l94 lab=dn_x}
C {lab_pin.sym} 2120 630 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 2120 600 0 0 {name=l96 lab=vdd}
C {nfet.sym} 0 900 0 0 {name=MD5 spiceprefix=N model=nmos_lvt l=20e-9 nfin=2}
C {lab_pin.sym} 20 870 0 0 {name=l97 lab=dn_y}
C {lab_pin.sym} -20 900 0 0 {name=l98 lab=div}
C {lab_pin.sym} 20 930 0 0 {name=l99 lab=dn_y_s}
C {lab_pin.sym} 20 900 0 0 {name=l100 lab=vss}
C {nfet.sym} 300 900 0 0 {name=MD6 spiceprefix=N model=nmos_lvt l=20e-9 nfin=2}
C {lab_pin.sym} 320 870 0 0 {name=l101 lab=dn_y_s}
C {lab_pin.sym} 280 900 0 0 {name=l102 lab=dn_x}
C {lab_pin.sym} 320 930 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 320 900 0 0 {name=l104 lab=vss}
C {pfet.sym} 600 900 0 0 {name=MDOP spiceprefix=N model=pmos_lvt l=20e-9 nfin=3}
C {lab_pin.sym} 620 870 0 0 {name=l105 lab=dn}
C {lab_pin.sym} 580 900 0 0 {name=l106 lab=dn_y}
C {lab_pin.sym} 620 930 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 620 900 0 0 {name=l108 lab=vdd}
C {nfet.sym} 900 900 0 0 {name=MDON spiceprefix=N model=nmos_lvt l=20e-9 nfin=3}
C {lab_pin.sym} 920 870 0 0 {name=l109 lab=dn}
C {lab_pin.sym} 880 900 0 0 {name=l110 lab=dn_y}
C {lab_pin.sym} 920 930 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 920 900 0 0 {name=l112 lab=vss}
C {pfet.sym} 1200 900 0 0 {name=MDYKP spiceprefix=N model=pmos_lvt l=40e-9 nfin=1}
C {lab_pin.sym} 1220 870 0 0 {name=l113 lab=dn_y}
C {lab_pin.sym} 1180 900 0 0 {name=l114 lab=dn}
C {lab_pin.sym} 1220 930 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 1220 900 0 0 {name=l116 lab=vdd}
C {nfet.sym} 1500 900 0 0 {name=MDYKN spiceprefix=N model=nmos_lvt l=40e-9 nfin=1}
C {lab_pin.sym} 1520 870 0 0 {name=l117 lab=dn_y}
C {lab_pin.sym} 1480 900 0 0 {name=l118 lab=dn}
C {lab_pin.sym} 1520 930 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 1520 900 0 0 {name=l120 lab=vss}
C {nfet.sym} 1800 900 0 0 {name=MDTN spiceprefix=N model=nmos_lvt l=20e-9 nfin=3}
C {lab_pin.sym} 1820 870 0 0 {name=l121 lab=dnb}
C {lab_pin.sym} 1780 900 0 0 {name=l122 lab=vdd}
C {lab_pin.sym} 1820 930 0 0 {name=l123 lab=dn_y}
C {lab_pin.sym} 1820 900 0 0 {name=l124 lab=vss}
C {pfet.sym} 2100 900 0 0 {name=MDTP spiceprefix=N model=pmos_lvt l=20e-9 nfin=3}
C {lab_pin.sym} 2120 870 0 0 {name=l125 lab=dnb}
C {lab_pin.sym} 2080 900 0 0 {name=l126 lab=vss}
C {lab_pin.sym} 2120 930 0 0 {name=l127 lab=dn_y}
C {lab_pin.sym} 2120 900 0 0 {name=l128 lab=vdd}
C {pfet.sym} 0 1200 0 0 {name=MAPA spiceprefix=N model=pmos_lvt l=20e-9 nfin=2}
C {lab_pin.sym} 20 1170 0 0 {name=l129 lab=both_b}
C {lab_pin.sym} -20 1200 0 0 {name=l130 lab=up}
C {lab_pin.sym} 20 1230 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 20 1200 0 0 {name=l132 lab=vdd}
T {both outputs high} 30 1245 0 0 0.15 0.15 {}
C {pfet.sym} 300 1200 0 0 {name=MAPB spiceprefix=N model=pmos_lvt l=20e-9 nfin=2}
C {lab_pin.sym} 320 1170 0 0 {name=l133 lab=both_b}
C {lab_pin.sym} 280 1200 0 0 {name=l134 lab=dn}
C {lab_pin.sym} 320 1230 0 0 {name=l135 lab=vdd}
C {lab_pin.sym} 320 1200 0 0 {name=l136 lab=vdd}
C {nfet.sym} 600 1200 0 0 {name=MANA spiceprefix=N model=nmos_lvt l=20e-9 nfin=2}
C {lab_pin.sym} 620 1170 0 0 {name=l137 lab=both_b}
C {lab_pin.sym} 580 1200 0 0 {name=l138 lab=up}
C {lab_pin.sym} 620 1230 0 0 {name=l139 lab=both_b_s}
C {lab_pin.sym} 620 1200 0 0 {name=l140 lab=vss}
C {nfet.sym} 900 1200 0 0 {name=MANB spiceprefix=N model=nmos_lvt l=20e-9 nfin=2}
C {lab_pin.sym} 920 1170 0 0 {name=l141 lab=both_b_s}
C {lab_pin.sym} 880 1200 0 0 {name=l142 lab=dn}
C {lab_pin.sym} 920 1230 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 920 1200 0 0 {name=l144 lab=vss}
C {pfet.sym} 1200 1200 0 0 {name=MRSPA spiceprefix=N model=pmos_lvt l=20e-9 nfin=3}
C {lab_pin.sym} 1220 1170 0 0 {name=l145 lab=rst}
C {lab_pin.sym} 1180 1200 0 0 {name=l146 lab=both_b}
C {lab_pin.sym} 1220 1230 0 0 {name=l147 lab=vdd}
C {lab_pin.sym} 1220 1200 0 0 {name=l148 lab=vdd}
T {en low holds rst high} 1230 1245 0 0 0.15 0.15 {}
C {pfet.sym} 1500 1200 0 0 {name=MRSPB spiceprefix=N model=pmos_lvt l=20e-9 nfin=3}
C {lab_pin.sym} 1520 1170 0 0 {name=l149 lab=rst}
C {lab_pin.sym} 1480 1200 0 0 {name=l150 lab=en}
C {lab_pin.sym} 1520 1230 0 0 {name=l151 lab=vdd}
C {lab_pin.sym} 1520 1200 0 0 {name=l152 lab=vdd}
C {nfet.sym} 1800 1200 0 0 {name=MRSNA spiceprefix=N model=nmos_lvt l=20e-9 nfin=3}
C {lab_pin.sym} 1820 1170 0 0 {name=l153 lab=rst}
C {lab_pin.sym} 1780 1200 0 0 {name=l154 lab=both_b}
C {lab_pin.sym} 1820 1230 0 0 {name=l155 lab=rst_s}
C {lab_pin.sym} 1820 1200 0 0 {name=l156 lab=vss}
C {nfet.sym} 2100 1200 0 0 {name=MRSNB spiceprefix=N model=nmos_lvt l=20e-9 nfin=3}
C {lab_pin.sym} 2120 1170 0 0 {name=l157 lab=rst_s}
C {lab_pin.sym} 2080 1200 0 0 {name=l158 lab=en}
C {lab_pin.sym} 2120 1230 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 2120 1200 0 0 {name=l160 lab=vss}
