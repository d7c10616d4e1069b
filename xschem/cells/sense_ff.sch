v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=ref}
C {ipin.sym} -400 40 0 0 {name=p2 lab=div}
C {opin.sym} -400 80 0 0 {name=p3 lab=early}
C {ipin.sym} -400 120 0 0 {name=p4 lab=s0}
C {ipin.sym} -400 160 0 0 {name=p5 lab=s1}
C {ipin.sym} -400 200 0 0 {name=p6 lab=s2}
C {ipin.sym} -400 240 0 0 {name=p7 lab=s3}
C {ipin.sym} -400 280 0 0 {name=p8 lab=s4}
C {iopin.sym} -400 320 0 0 {name=p9 lab=vdd}
C {iopin.sym} -400 360 0 0 {name=p10 lab=vss}
C {pfet.sym} 0 0 0 0 {name=MC1P spiceprefix=N model=pmos_lvt l=20e-9 nfin=4}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=clk_a}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ref}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {clock buffer, drives the trim load} 30 45 0 0 0.15 0.15 {}
C {nfet.sym} 300 0 0 0 {name=MC1N spiceprefix=N model=nmos_lvt l=20e-9 nfin=4}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=clk_a}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=ref}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vss}
C {pfet.sym} 600 0 0 0 {name=MC2P spiceprefix=N model=pmos_lvt l=20e-9 nfin=2}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=clk}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=clk_a}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vdd}
C {nfet.sym} 900 0 0 0 {name=MC2N spiceprefix=N model=nmos_lvt l=20e-9 nfin=2}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=clk}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=clk_a}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=vss}
C {pfet.sym} 1200 0 0 0 {name=MSI0P spiceprefix=N model=pmos_lvt l=20e-9 nfin=1}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=s0b}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=s0}
C {lab_pin.sym} 1220 30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=vdd}
T {bit buffers, nfin set by the group size} 1230 45 0 0 0.15 0.15 {}
C {nfet.sym} 1500 0 0 0 {name=MSI0N spiceprefix=N model=nmos_lvt l=20e-9 nfin=1}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 lab=s0b}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=s0}
C {lab_pin.sym} 1520 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=vss}
C {pfet.sym} 1800 0 0 0 {name=MSJ0P spiceprefix=N model=pmos_lvt l=20e-9 nfin=1}
C {lab_pin.sym} 1820 -30 0 0 {name=l25 lab=s0t}
C {lab_pin.sym} 1780 0 0 0 {name=l26 lab=s0b}
C {lab_pin.sym} 1820 30 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1820 0 0 0 {name=l28 lab=vdd}
C {nfet.sym} 2100 0 0 0 {name=MSJ0N spiceprefix=N model=nmos_lvt l=20e-9 nfin=1}
C {lab_pin.sym} 2120 -30 0 0 {name=l29 lab=s0t}
C {lab_pin.sym} 2080 0 0 0 {name=l30 lab=s0b}
C {lab_pin.sym} 2120 30 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 2120 0 0 0 {name=l32 lab=vss}
C {pfet.sym} 0 300 0 0 {name=MSI1P spiceprefix=N model=pmos_lvt l=20e-9 nfin=2}
C {lab_pin.sym} 20 270 0 0 {name=l33 lab=s1b}
C {lab_pin.sym} -20 300 0 0 {name=l34 lab=s1}
C {lab_pin.sym} 20 330 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 20 300 0 0 {name=l36 lab=vdd}
C {nfet.sym} 300 300 0 0 {name=MSI1N spiceprefix=N model=nmos_lvt l=20e-9 nfin=2}
C {lab_pin.sym} 320 270 0 0 {name=l37 lab=s1b}
C {lab_pin.sym} 280 300 0 0 {name=l38 lab=s1}
C {lab_pin.sym} 320 330 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 320 300 0 0 {name=l40 lab=vss}
C {pfet.sym} 600 300 0 0 {name=MSJ1P spiceprefix=N model=pmos_lvt l=20e-9 nfin=2}
C {lab_pin.sym} 620 270 0 0 {name=l41 lab=s1t}
C {lab_pin.sym} 580 300 0 0 {name=l42 lab=s1b}
C {lab_pin.sym} 620 330 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 620 300 0 0 {name=l44 lab=vdd}
C {nfet.sym} 900 300 0 0 {name=MSJ1N spiceprefix=N model=nmos_lvt l=20e-9 nfin=2}
C {lab_pin.sym} 920 270 0 0 {name=l45 lab=s1t}
C {lab_pin.sym} 880 300 0 0 {name=l46 lab=s1b}
C {lab_pin.sym} 920 330 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 920 300 0 0 {name=l48 lab=vss}
C {pfet.sym} 1200 300 0 0 {name=MSI2P spiceprefix=N model=pmos_lvt l=20e-9 nfin=4}
C {lab_pin.sym} 1220 270 0 0 {name=l49 lab=s2b}
C {lab_pin.sym} 1180 300 0 0 {name=l50 lab=s2}
C {lab_pin.sym} 1220 330 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 1220 300 0 0 {name=l52 lab=vdd}
C {nfet.sym} 1500 300 0 0 {name=MSI2N spiceprefix=N model=nmos_lvt l=20e-9 nfin=4}
C {lab_pin.sym} 1520 270 0 0 {name=l53 lab=s2b}
C {lab_pin.sym} 1480 300 0 0 {name=l54 lab=s2}
C {lab_pin.sym} 1520 330 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1520 300 0 0 {name=l56 lab=vss}
C {pfet.sym} 1800 300 0 0 {name=MSJ2P spiceprefix=N model=pmos_lvt l=20e-9 nfin=4}
C {lab_pin.sym} 1820 270 0 0 {name=l57 lab=s2t}
C {lab_pin.sym} 1780 300 0 0 {name=l58 lab=s2b}
C {lab_pin.sym} 1820 330 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 1820 300 0 0 {name=l60 lab=vdd}
C {nfet.sym} 2100 300 0 0 {name=MSJ2N spiceprefix=N model=nmos_lvt l=20e-9 nfin=4}
C {lab_pin.sym} 2120 270 0 0 {name=l61 lab=s2t}
C {lab_pin.sym} 2080 300 0 0 {name=l62 lab=s2b}
C {lab_pin.sym} 2120 330 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 2120 300 0 0 {name=l64 lab=vss}
C {pfet.sym} 0 600 0 0 {name=MSI3P spiceprefix=N model=pmos_lvt l=20e-9 nfin=8}
C {lab_pin.sym} 20 570 0 0 {name=l65 lab=s3b}
C {lab_pin.sym} -20 600 0 0 {name=l66 lab=s3}
C {lab_pin.sym} 20 630 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 20 600 0 0 {name=l68 lab=vdd}
C {nfet.sym} 300 600 0 0 {name=MSI3N spiceprefix=N model=nmos_lvt l=20e-9 nfin=8}
C {lab_pin.sym} 320 570 0 0 {name=l69 lab=s3b}
C {lab_pin.sym} 280 600 0 0 {name=l70 lab=s3}
C {lab_pin.sym} 320 630 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 320 600 0 0 {name=l72 lab=vss}
C {pfet.sym} 600 600 0 0 {name=MSJ3P spiceprefix=N model=pmos_lvt l=20e-9 nfin=8}
C {lab_pin.sym} 620 570 0 0 {name=l73 lab=s3t}
C {lab_pin.sym} 580 600 0 0 {name=l74 lab=s3b}
C {lab_pin.sym} 620 630 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 620 600 0 0 {name=l76 lab=vdd}
C {nfet.sym} 900 600 0 0 {name=MSJ3N spiceprefix=N model=nmos_lvt l=20e-9 nfin=8}
C {lab_pin.sym} 920 570 0 0 {name=l77 lab=s3t}
C {lab_pin.sym} 880 600 0 0 {name=l78 lab=s3b}
C {lab_pin.sym} 920 630 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 920 600 0 0 {name=l80 lab=vss}
C {pfet.sym} 1200 600 0 0 {name=MSI4P spiceprefix=N model=pmos_lvt l=20e-9 nfin=16}
C {lab_pin.sym} 1220 570 0 0 {name=l81 lab=s4b}
C {lab_pin.sym} 1180 600 0 0 {name=l82 lab=s4}
C {lab_pin.sym} 1220 630 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 1220 600 0 0 {name=l84 lab=vdd}
C {nfet.sym} 1500 600 0 0 {name=MSI4N spiceprefix=N model=nmos_lvt l=20e-9 nfin=16}
C {lab_pin.sym} 1520 570 0 0 {name=l85 lab=s4b}
C {lab_pin.sym} 1480 600 0 0 {name=l86 lab=s4}
C {lab_pin.sym} 1520 630 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1520 600 0 0 {name=l88 lab=vss}
C {pfet.sym} 1800 600 0 0 {name=MSJ4P spiceprefix=N model=pmos_lvt l=20e-9 nfin=16}
C {lab_pin.sym} 1820 570 0 0 {name=l89 lab=s4t}
C {lab_pin.sym} 1780 600 0 0 {name=l90 lab=s4b}
C {lab_pin.sym} 1820 630 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 1820 600 0 0 {name=l92 lab=vdd}
C {nfet.sym} 2100 600 0 0 {name=MSJ4N spiceprefix=N model=nmos_lvt l=20e-9 nfin=16}
C {lab_pin.sym} 2120 570 0 0 {name=l93 lab=s4t}
C {lab_pin.sym} 2080 600 0 0 {name=l94 lab=s4b}
C {lab_pin.sym} 2120 630 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 2120 600 0 0 {name=l96 lab=vss}
C {nfet.sym} 0 900 0 0 {name=MT0 spiceprefix=N model=nmos_lvt l=20e-9 nfin=1}
C {lab_pin.sym} 20 870 0 0 {name=l97 lab=clk_a}
C {lab_pin.sym} -20 900 0 0 {name=l98 lab=s0t}
C {lab_pin.sym} 20 930 0 0 {name=l99 lab=trim0}
C {lab_pin.sym} 20 900 0 0 {name=l100 lab=vss}
T {trim switch, one unit} 30 945 0 0 0.15 0.15 {}
C {nfet.sym} 300 900 0 0 {name=MH0 spiceprefix=N model=nmos_lvt l=20e-9 nfin=1}
C {lab_pin.sym} 320 870 0 0 {name=l101 lab=trim0}
C {lab_pin.sym} 280 900 0 0 {name=l102 lab=s0b}
C {lab_pin.sym} 320 930 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 320 900 0 0 {name=l104 lab=vss}
T {holds an unused load at vss, so it never floats} 330 945 0 0 0.15 0.15 {}
C {capa.sym} 600 900 0 0 {name=CT0 value=\{0.08e-15*cscale\} footprint=1206 device="ceramic capacitor" m=1}
C {lab_pin.sym} 600 870 0 0 {name=l105 lab=trim0}
C {lab_pin.sym} 600 930 0 0 {name=l106 lab=vss}
T {unit load, about 0.5 ps} 630 945 0 0 0.15 0.15 {}
C {nfet.sym} 900 900 0 0 {name=MT1 spiceprefix=N model=nmos_lvt l=20e-9 nfin=1}
C {lab_pin.sym} 920 870 0 0 {name=l107 lab=clk_a}
C {lab_pin.sym} 880 900 0 0 {name=l108 lab=s1t}
C {lab_pin.sym} 920 930 0 0 {name=l109 lab=trim1}
C {lab_pin.sym} 920 900 0 0 {name=l110 lab=vss}
C {nfet.sym} 1200 900 0 0 {name=MH1 spiceprefix=N model=nmos_lvt l=20e-9 nfin=1}
C {lab_pin.sym} 1220 870 0 0 {name=l111 lab=trim1}
C {lab_pin.sym} 1180 900 0 0 {name=l112 lab=s1b}
C {lab_pin.sym} 1220 930 0 0 {name=l113 lab=vss}
C {lab_pin.sym} 1220 900 0 0 {name=l114 lab=vss}
C {capa.sym} 1500 900 0 0 {name=CT1 value=\{0.08e-15*cscale\} footprint=1206 device="ceramic capacitor" m=1}
C {lab_pin.sym} 1500 870 0 0 {name=l115 lab=trim1}
C {lab_pin.sym} 1500 930 0 0 {name=l116 lab=vss}
C {nfet.sym} 1800 900 0 0 {name=MT2 spiceprefix=N model=nmos_lvt l=20e-9 nfin=1}
C {lab_pin.sym} 1820 870 0 0 {name=l117 lab=clk_a}
C {lab_pin.sym} 1780 900 0 0 {name=l118 lab=s1t}
C {lab_pin.sym} 1820 930 0 0 {name=l119 lab=trim2}
C {lab_pin.sym} 1820 900 0 0 {name=l120 lab=vss}
C {nfet.sym} 2100 900 0 0 {name=MH2 spiceprefix=N model=nmos_lvt l=20e-9 nfin=1}
C {lab_pin.sym} 2120 870 0 0 {name=l121 lab=trim2}
C {lab_pin.sym} 2080 900 0 0 {name=l122 lab=s1b}
C {lab_pin.sym} 2120 930 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 2120 900 0 0 {name=l124 lab=vss}
C {capa.sym} 0 1200 0 0 {name=CT2 value=\{0.08e-15*cscale\} footprint=1206 device="ceramic capacitor" m=1}
C {lab_pin.sym} 0 1170 0 0 {name=l125 lab=trim2}
C {lab_pin.sym} 0 1230 0 0 {name=l126 lab=vss}
C {nfet.sym} 300 1200 0 0 {name=MT3 spiceprefix=N model=nmos_lvt l=20e-9 nfin=1}
C {lab_pin.sym} 320 1170 0 0 {name=l127 lab=clk_a}
C {lab_pin.sym} 280 1200 0 0 {name=l128 lab=s2t}
C {lab_pin.sym} 320 1230 0 0 {name=l129 lab=trim3}
C {lab_pin.sym} 320 1200 0 0 {name=l130 lab=vss}
C {nfet.sym} 600 1200 0 0 {name=MH3 spiceprefix=N model=nmos_lvt l=20e-9 nfin=1}
C {lab_pin.sym} 620 1170 0 0 {name=l131 lab=trim3}
C {lab_pin.sym} 580 1200 0 0 {name=l132 lab=s2b}
C {lab_pin.sym} 620 1230 0 0 {name=l133 lab=vss}
C {lab_pin.sym} 620 1200 0 0 {name=l134 lab=vss}
C {capa.sym} 900 1200 0 0 {name=CT3 value=\{0.08e-15*cscale\} footprint=1206 device="ceramic capacitor" m=1}
C {lab_pin.sym} 900 1170 0 0 {name=l135 lab=trim3}
C {lab_pin.sym} 900 1230 0 0 {name=l136 lab=vss}
C {nfet.sym} 1200 1200 0 0 {name=MT4 spiceprefix=N model=nmos_lvt l=20e-9 nfin=1}
C {lab_pin.sym} 1220 1170 0 0 {name=l137 lab=clk_a}
C {lab_pin.sym} 1180 1200 0 0 {name=l138 lab=s2t}
C {lab_pin.sym} 1220 1230 0 0 {name=l139 lab=trim4}
C {lab_pin.sym} 1220 1200 0 0 {name=l140 lab=vss}
C {nfet.sym} 1500 1200 0 0 {name=MH4 spiceprefix=N model=nmos_lvt l=20e-9 nfin=1}
C {lab_pin.sym} 1520 1170 0 0 {name=l141 lab=trim4}
C {lab_pin.sym} 1480 1200 0 0 {name=l142 lab=s2b}
C {lab_pin.sym} 1520 1230 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 1520 1200 0 0 {name=l144 lab=vss}
C {capa.sym} 1800 1200 0 0 {name=CT4 value=\{0.08e-15*cscale\} footprint=1206 device="ceramic capacitor" m=1}
C {lab_pin.sym} 1800 1170 0 0 {name=l145 lab=trim4}
C {lab_pin.sym} 1800 1230 0 0 {name=l146 lab=vss}
C {nfet.sym} 2100 1200 0 0 {name=MT5 spiceprefix=N model=nmos_lvt l=20e-9 nfin=1}
C {lab_pin.sym} 2120 1170 0 0 {name=l147 lab=clk_a}
C {lab_pin.sym} 2080 1200 0 0 {name=l148 lab=s2t}
C {lab_pin.sym} 2120 1230 0 0 {name=l149 lab=trim5}
C {lab_pin.sym} 2120 1200 0 0 {name=l150 lab=vss}
C {nfet.sym} 0 1500 0 0 {name=MH5 spiceprefix=N model=nmos_lvt l=20e-9 nfin=1}
C {lab_pin.sym} 20 1470 0 0 {name=l151 lab=trim5}
C {lab_pin.sym} -20 1500 0 0 {name=l152 lab=s2b}
C {lab_pin.sym} 20 1530 0 0 {name=l153 lab=vss}
C {lab_pin.sym} 20 1500 0 0 {name=l154 lab=vss}
C {capa.sym} 300 1500 0 0 {name=CT5 value=\{0.08e-15*cscale\} footprint=1206 device="ceramic capacitor" m=1}
C {lab_pin.sym} 300 1470 0 0 {name=l155 lab=trim5}
C {lab_pin.sym} 300 1530 0 0 {name=l156 lab=vss}
C {nfet.sym} 600 1500 0 0 {name=MT6 spiceprefix=N model=nmos_lvt l=20e-9 nfin=1}
C {lab_pin.sym} 620 1470 0 0 {name=l157 lab=clk_a}
C {lab_pin.sym} 580 1500 0 0 {name=l158 lab=s2t}
C {lab_pin.sym} 620 1530 0 0 {name=l159 lab=trim6}
C {lab_pin.sym} 620 1500 0 0 {name=l160 lab=vss}
C {nfet.sym} 900 1500 0 0 {name=MH6 spiceprefix=N model=nmos_lvt l=20e-9 nfin=1}
C {lab_pin.sym} 920 1470 0 0 {name=l161 lab=trim6}
C {lab_pin.sym} 880 1500 0 0 {name=l162 lab=s2b}
C {lab_pin.sym} 920 1530 0 0 {name=l163 lab=vss}
C {lab_pin.sym} 920 1500 0 0 {name=l164 lab=vss}
C {capa.sym} 1200 1500 0 0 {name=CT6 value=\{0.08e-15*cscale\} footprint=1206 device="ceramic capacitor" m=1}
C {lab_pin.sym} 1200 1470 0 0 {name=l165 lab=trim6}
C {lab_pin.sym} 1200 1530 0 0 {name=l166 lab=vss}
C {nfet.sym} 1500 1500 0 0 {name=MT7 spiceprefix=N model=nmos_lvt l=20e-9 nfin=1}
C {lab_pin.sym} 1520 1470 0 0 {name=l167 lab=clk_a}
C {lab_pin.sym} 1480 1500 0 0 {name=l168 lab=s3t}
C {lab_pin.sym} 1520 1530 0 0 {name=l169 lab=trim7}
C {lab_pin.sym} 1520 1500 0 0 {name=l170 lab=vss}
C {nfet.sym} 1800 1500 0 0 {name=MH7 spiceprefix=N model=nmos_lvt l=20e-9 nfin=1}
C {lab_pin.sym} 1820 1470 0 0 {name=l171 lab=trim7}
C {lab_pin.sym} 1780 1500 0 0 {name=l172 lab=s3b}
C {lab_pin.sym} 1820 1530 0 0 {name=l173 lab=vss}
C {lab_pin.sym} 1820 1500 0 0 {name=l174 lab=vss}
C {capa.sym} 2100 1500 0 0 {name=CT7 value=\{0.08e-15*cscale\} footprint=1206 device="ceramic capacitor" m=1}
C {lab_pin.sym} 2100 1470 0 0 {name=l175 lab=trim7}
C {lab_pin.sym} 2100 1530 0 0 {name=l176 lab=vss}
C {nfet.sym} 0 1800 0 0 {name=MT8 spiceprefix=N model=nmos_lvt l=20e-9 nfin=1}
C {lab_pin.sym} 20 1770 0 0 {name=l177 lab=clk_a}
C {lab_pin.sym} -20 1800 0 0 {name=l178 lab=s3t}
C {lab_pin.sym} 20 1830 0 0 {name=l179 lab=trim8}
C {lab_pin.sym} 20 1800 0 0 {name=l180 lab=vss}
C {nfet.sym} 300 1800 0 0 {name=MH8 spiceprefix=N model=nmos_lvt l=20e-9 nfin=1}
C {lab_pin.sym} 320 1770 0 0 {name=l181 lab=trim8}
C {lab_pin.sym} 280 1800 0 0 {name=l182 lab=s3b}
C {lab_pin.sym} 320 1830 0 0 {name=l183 lab=vss}
C {lab_pin.sym} 320 1800 0 0 {name=l184 lab=vss}
C {capa.sym} 600 1800 0 0 {name=CT8 value=\{0.08e-15*cscale\} footprint=1206 device="ceramic capacitor" m=1}
C {lab_pin.sym} 600 1770 0 0 {name=l185 lab=trim8}
C {lab_pin.sym} 600 1830 0 0 {name=l186 lab=vss}
C {nfet.sym} 900 1800 0 0 {name=MT9 spiceprefix=N model=nmos_lvt l=20e-9 nfin=1}
C {lab_pin.sym} 920 1770 0 0 {name=l187 lab=clk_a}
C {lab_pin.sym} 880 1800 0 0 {name=l188 lab=s3t}
C {lab_pin.sym} 920 1830 0 0 {name=l189 lab=trim9}
C {lab_pin.sym} 920 1800 0 0 {name=l190 lab=vss}
C {nfet.sym} 1200 1800 0 0 {name=MH9 spiceprefix=N model=nmos_lvt l=20e-9 nfin=1}
C {lab_pin.sym} 1220 1770 0 0 {name=l191 lab=trim9}
C {lab_pin.sym} 1180 1800 0 0 {name=l192 lab=s3b}
C {lab_pin.sym} 1220 1830 0 0 {name=l193 lab=vss}
C {lab_pin.sym} 1220 1800 0 0 {name=l194 lab=vss}
C {capa.sym} 1500 1800 0 0 {name=CT9 value=\{0.08e-15*cscale\} footprint=1206 device="ceramic capacitor" m=1}
C {lab_pin.sym} 1500 1770 0 0 {name=l195 lab=trim9}
C {lab_pin.sym} 1500 1830 0 0 {name=l196 lab=vss}
C {nfet.sym} 1800 1800 0 0 {name=MT10 spiceprefix=N model=nmos_lvt l=20e-9 nfin=1}
C {lab_pin.sym} 1820 1770 0 0 {name=l197 lab=clk_a}
C {lab_pin.sym} 1780 1800 0 0 {name=l198 lab=s3t}
C {lab_pin.sym} 1820 1830 0 0 {name=l199 lab=trim10}
C {lab_pin.sym} 1820 1800 0 0 {name=l200 lab=vss}
C {nfet.sym} 2100 1800 0 0 {name=MH10 spiceprefix=N model=nmos_lvt l=20e-9 nfin=1}
C {lab_pin.sym} 2120 1770 0 0 {name=l201 lab=trim10}
C {lab_pin.sym} 2080 1800 0 0 {name=l202 lab=s3b}
C {lab_pin.sym} 2120 1830 0 0 {name=l203 lab=vss}
C {lab_pin.sym} 2120 1800 0 0 {name=l204 lab=vss}
C {capa.sym} 0 2100 0 0 {name=CT10 value=\{0.08e-15*cscale\} footprint=1206 device="ceramic capacitor" m=1}
C {lab_pin.sym} 0 2070 0 0 {name=l205 lab=trim10}
C {lab_pin.sym} 0 2130 0 0 {name=l206 lab=vss}
C {nfet.sym} 300 2100 0 0 {name=MT11 spiceprefix=N model=nmos_lvt l=20e-9 nfin=1}
C {lab_pin.sym} 320 2070 0 0 {name=l207 lab=clk_a}
C {lab_pin.sym} 280 2100 0 0 {name=l208 lab=s3t}
C {lab_pin.sym} 320 2130 0 0 {name=l209 lab=trim11}
C {lab_pin.sym} 320 2100 0 0 {name=l210 lab=vss}
C {nfet.sym} 600 2100 0 0 {name=MH11 spiceprefix=N model=nmos_lvt l=20e-9 nfin=1}
C {lab_pin.sym} 620 2070 0 0 {name=l211 lab=trim11}
C {lab_pin.sym} 580 2100 0 0 {name=l212 lab=s3b}
C {lab_pin.sym} 620 2130 0 0 {name=l213 lab=vss}
C {lab_pin.sym} 620 2100 0 0 {name=l214 lab=vss}
C {capa.sym} 900 2100 0 0 {name=CT11 value=\{0.08e-15*cscale\} footprint=1206 device="ceramic capacitor" m=1}
C {lab_pin.sym} 900 2070 0 0 {name=l215 lab=trim11}
C {lab_pin.sym} 900 2130 0 0 {name=l216 lab=vss}
C {nfet.sym} 1200 2100 0 0 {name=MT12 spiceprefix=N model=nmos_lvt l=20e-9 nfin=1}
C {lab_pin.sym} 1220 2070 0 0 {name=l217 lab=clk_a}
C {lab_pin.sym} 1180 2100 0 0 {name=l218 lab=s3t}
C {lab_pin.sym} 1220 2130 0 0 {name=l219 lab=trim12}
C {lab_pin.sym} 1220 2100 0 0 {name=l220 lab=vss}
C {nfet.sym} 1500 2100 0 0 {name=MH12 spiceprefix=N model=nmos_lvt l=20e-9 nfin=1}
C {lab_pin.sym} 1520 2070 0 0 {name=l221 lab=trim12}
C {lab_pin.sym} 1480 2100 0 0 {name=l222 lab=s3b}
C {lab_pin.sym} 1520 2130 0 0 {name=l223 lab=vss}
C {lab_pin.sym} 1520 2100 0 0 {name=l224 lab=vss}
C {capa.sym} 1800 2100 0 0 {name=CT12 value=\{0.08e-15*cscale\} footprint=1206 device="ceramic capacitor" m=1}
C {lab_pin.sym} 1800 2070 0 0 {name=l225 lab=trim12}
C {lab_pin.sym} 1800 2130 0 0 {name=l226 lab=vss}
C {nfet.sym} 2100 2100 0 0 {name=MT13 spiceprefix=N model=nmos_lvt l=20e-9 nfin=1}
C {lab_pin.sym} 2120 2070 0 0 {name=l227 lab=clk_a}
C {lab_pin.sym} 2080 2100 0 0 {name=l228 lab=s3t}
C {lab_pin.sym} 2120 2130 0 0 {name=l229 lab=trim13}
C {lab_pin.sym} 2120 2100 0 0 {name=l230 lab=vss}
C {nfet.sym} 0 2400 0 0 {name=MH13 spiceprefix=N model=nmos_lvt l=20e-9 nfin=1}
C {lab_pin.sym} 20 2370 0 0 {name=l231 lab=trim13}
C {lab_pin.sym} -20 2400 0 0 {name=l232 lab=s3b}
C {lab_pin.sym} 20 2430 0 0 {name=l233 lab=vss}
C {lab_pin.sym} 20 2400 0 0 {name=l234 lab=vss}
C {capa.sym} 300 2400 0 0 {name=CT13 value=\{0.08e-15*cscale\} footprint=1206 device="ceramic capacitor" m=1}
C {lab_pin.sym} 300 2370 0 0 {name=l235 lab=trim13}
C {lab_pin.sym} 300 2430 0 0 {name=l236 lab=vss}
C {nfet.sym} 600 2400 0 0 {name=MT14 spiceprefix=N model=nmos_lvt l=20e-9 nfin=1}
C {lab_pin.sym} 620 2370 0 0 {name=l237 lab=clk_a}
C {lab_pin.sym} 580 2400 0 0 {name=l238 lab=s3t}
C {lab_pin.sym} 620 2430 0 0 {name=l239 lab=trim14}
C {lab_pin.sym} 620 2400 0 0 {name=l240 lab=vss}
C {nfet.sym} 900 2400 0 0 {name=MH14 spiceprefix=N model=nmos_lvt l=20e-9 nfin=1}
C {lab_pin.sym} 920 2370 0 0 {name=l241 lab=trim14}
C {lab_pin.sym} 880 2400 0 0 {name=l242 lab=s3b}
C {lab_pin.sym} 920 2430 0 0 {name=l243 lab=vss}
C {lab_pin.sym} 920 2400 0 0 {name=l244 lab=vss}
C {capa.sym} 1200 2400 0 0 {name=CT14 value=\{0.08e-15*cscale\} footprint=1206 device="ceramic capacitor" m=1}
C {lab_pin.sym} 1200 2370 0 0 {name=l245 lab=trim14}
C {lab_pin.sym} 1200 2430 0 0 {name=l246 lab=vss}
C {nfet.sym} 1500 2400 0 0 {name=MT15 spiceprefix=N model=nmos_lvt l=20e-9 nfin=1}
C {lab_pin.sym} 1520 2370 0 0 {name=l247 lab=clk_a}
C {lab_pin.sym} 1480 2400 0 0 {name=l248 lab=s4b}
C {lab_pin.sym} 1520 2430 0 0 {name=l249 lab=trim15}
C {lab_pin.sym} 1520 2400 0 0 {name=l250 lab=vss}
C {nfet.sym} 1800 2400 0 0 {name=MH15 spiceprefix=N model=nmos_lvt l=20e-9 nfin=1}
C {lab_pin.sym} 1820 2370 0 0 {name=l251 lab=trim15}
C {lab_pin.sym} 1780 2400 0 0 {name=l252 lab=s4t}
C {lab_pin.sym} 1820 2430 0 0 {name=l253 lab=vss}
C {lab_pin.sym} 1820 2400 0 0 {name=l254 lab=vss}
C {capa.sym} 2100 2400 0 0 {name=CT15 value=\{0.08e-15*cscale\} footprint=1206 device="ceramic capacitor" m=1}
C {lab_pin.sym} 2100 2370 0 0 {name=l255 lab=trim15}
C {lab_pin.sym} 2100 2430 0 0 {name=l256 lab=vss}
C {nfet.sym} 0 2700 0 0 {name=MT16 spiceprefix=N model=nmos_lvt l=20e-9 nfin=1}
C {lab_pin.sym} 20 2670 0 0 {name=l257 lab=clk_a}
C {lab_pin.sym} -20 2700 0 0 {name=l258 lab=s4b}
C {lab_pin.sym} 20 2730 0 0 {name=l259 lab=trim16}
C {lab_pin.sym} 20 2700 0 0 {name=l260 lab=vss}
C {nfet.sym} 300 2700 0 0 {name=MH16 spiceprefix=N model=nmos_lvt l=20e-9 nfin=1}
C {lab_pin.sym} 320 2670 0 0 {name=l261 lab=trim16}
C {lab_pin.sym} 280 2700 0 0 {name=l262 lab=s4t}
C {lab_pin.sym} 320 2730 0 0 {name=l263 lab=vss}
C {lab_pin.sym} 320 2700 0 0 {name=l264 lab=vss}
C {capa.sym} 600 2700 0 0 {name=CT16 value=\{0.08e-15*cscale\} footprint=1206 device="ceramic capacitor" m=1}
C {lab_pin.sym} 600 2670 0 0 {name=l265 lab=trim16}
C {lab_pin.sym} 600 2730 0 0 {name=l266 lab=vss}
C {nfet.sym} 900 2700 0 0 {name=MT17 spiceprefix=N model=nmos_lvt l=20e-9 nfin=1}
C {lab_pin.sym} 920 2670 0 0 {name=l267 lab=clk_a}
C {lab_pin.sym} 880 2700 0 0 {name=l268 lab=s4b}
C {lab_pin.sym} 920 2730 0 0 {name=l269 lab=trim17}
C {lab_pin.sym} 920 2700 0 0 {name=l270 lab=vss}
C {nfet.sym} 1200 2700 0 0 {name=MH17 spiceprefix=N model=nmos_lvt l=20e-9 nfin=1}
C {lab_pin.sym} 1220 2670 0 0 {name=l271 lab=trim17}
C {lab_pin.sym} 1180 2700 0 0 {name=l272 lab=s4t}
C {lab_pin.sym} 1220 2730 0 0 {name=l273 lab=vss}
C {lab_pin.sym} 1220 2700 0 0 {name=l274 lab=vss}
C {capa.sym} 1500 2700 0 0 {name=CT17 value=\{0.08e-15*cscale\} footprint=1206 device="ceramic capacitor" m=1}
C {lab_pin.sym} 1500 2670 0 0 {name=l275 lab=trim17}
C {lab_pin.sym} 1500 2730 0 0 {name=l276 lab=vss}
C {nfet.sym} 1800 2700 0 0 {name=MT18 spiceprefix=N model=nmos_lvt l=20e-9 nfin=1}
C {lab_pin.sym} 1820 2670 0 0 {name=l277 lab=clk_a}
C {lab_pin.sym} 1780 2700 0 0 {name=l278 lab=s4b}
C {lab_pin.sym} 1820 2730 0 0 {name=l279 lab=trim18}
C {lab_pin.sym} 1820 2700 0 0 {name=l280 lab=vss}
C {nfet.sym} 2100 2700 0 0 {name=MH18 spiceprefix=N model=nmos_lvt l=20e-9 nfin=1}
C {lab_pin.sym} 2120 2670 0 0 {name=l281 lab=trim18}
C {lab_pin.sym} 2080 2700 0 0 {name=l282 lab=s4t}
C {lab_pin.sym} 2120 2730 0 0 {name=l283 lab=vss}
C {lab_pin.sym} 2120 2700 0 0 {name=l284 lab=vss}
C {capa.sym} 0 3000 0 0 {name=CT18 value=\{0.08e-15*cscale\} footprint=1206 device="ceramic capacitor" m=1}
C {lab_pin.sym} 0 2970 0 0 {name=l285 lab=trim18}
C {lab_pin.sym} 0 3030 0 0 {name=l286 lab=vss}
C {nfet.sym} 300 3000 0 0 {name=MT19 spiceprefix=N model=nmos_lvt l=20e-9 nfin=1}
C {lab_pin.sym} 320 2970 0 0 {name=l287 lab=clk_a}
C {lab_pin.sym} 280 3000 0 0 {name=l288 lab=s4b}
C {lab_pin.sym} 320 3030 0 0 {name=l289 lab=trim19}
C {lab_pin.sym} 320 3000 0 0 {name=l290 lab=vss}
C {nfet.sym} 600 3000 0 0 {name=MH19 spiceprefix=N model=nmos_lvt l=20e-9 nfin=1}
C {lab_pin.sym} 620 2970 0 0 {name=l291 lab=trim19}
C {lab_pin.sym} 580 3000 0 0 {name=l292 lab=s4t}
C {lab_pin.sym} 620 3030 0 0 {name=l293 lab=vss}
C {lab_pin.sym} 620 3000 0 0 {name=l294 lab=vss}
C {capa.sym} 900 3000 0 0 {name=CT19 value=\{0.08e-15*cscale\} footprint=1206 device="ceramic capacitor" m=1}
C {lab_pin.sym} 900 2970 0 0 {name=l295 lab=trim19}
C {lab_pin.sym} 900 3030 0 0 {name=l296 lab=vss}
C {nfet.sym} 1200 3000 0 0 {name=MT20 spiceprefix=N model=nmos_lvt l=20e-9 nfin=1}
C {lab_pin.sym} 1220 2970 0 0 {name=l297 lab=clk_a}
C {lab_pin.sym} 1180 3000 0 0 {name=l298 lab=s4b}
C {lab_pin.sym} 1220 3030 0 0 {name=l299 lab=trim20}
C {lab_pin.sym} 1220 3000 0 0 {name=l300 lab=vss}
C {nfet.sym} 1500 3000 0 0 {name=MH20 spiceprefix=N model=nmos_lvt l=20e-9 nfin=1}
C {lab_pin.sym} 1520 2970 0 0 {name=l301 lab=trim20}
C {lab_pin.sym} 1480 3000 0 0 {name=l302 lab=s4t}
C {lab_pin.sym} 1520 3030 0 0 {name=l303 lab=vss}
C {lab_pin.sym} 1520 3000 0 0 {name=l304 lab=vss}
C {capa.sym} 1800 3000 0 0 {name=CT20 value=\{0.08e-15*cscale\} footprint=1206 device="ceramic capacitor" m=1}
C {lab_pin.sym} 1800 2970 0 0 {name=l305 lab=trim20}
C {lab_pin.sym} 1800 3030 0 0 {name=l306 lab=vss}
C {nfet.sym} 2100 3000 0 0 {name=MT21 spiceprefix=N model=nmos_lvt l=20e-9 nfin=1}
C {lab_pin.sym} 2120 2970 0 0 {name=l307 lab=clk_a}
C {lab_pin.sym} 2080 3000 0 0 {name=l308 lab=s4b}
C {lab_pin.sym} 2120 3030 0 0 {name=l309 lab=trim21}
C {lab_pin.sym} 2120 3000 0 0 {name=l310 lab=vss}
C {nfet.sym} 0 3300 0 0 {name=MH21 spiceprefix=N model=nmos_lvt l=20e-9 nfin=1}
C {lab_pin.sym} 20 3270 0 0 {name=l311 lab=trim21}
C {lab_pin.sym} -20 3300 0 0 {name=l312 lab=s4t}
C {lab_pin.sym} 20 3330 0 0 {name=l313 lab=vss}
C {lab_pin.sym} 20 3300 0 0 {name=l314 lab=vss}
C {capa.sym} 300 3300 0 0 {name=CT21 value=\{0.08e-15*cscale\} footprint=1206 device="ceramic capacitor" m=1}
C {lab_pin.sym} 300 3270 0 0 {name=l315 lab=trim21}
C {lab_pin.sym} 300 3330 0 0 {name=l316 lab=vss}
C {nfet.sym} 600 3300 0 0 {name=MT22 spiceprefix=N model=nmos_lvt l=20e-9 nfin=1}
C {lab_pin.sym} 620 3270 0 0 {name=l317 lab=clk_a}
C {lab_pin.sym} 580 3300 0 0 {name=l318 lab=s4b}
C {lab_pin.sym} 620 3330 0 0 {name=l319 lab=trim22}
C {lab_pin.sym} 620 3300 0 0 {name=l320 lab=vss}
C {nfet.sym} 900 3300 0 0 {name=MH22 spiceprefix=N model=nmos_lvt l=20e-9 nfin=1}
C {lab_pin.sym} 920 3270 0 0 {name=l321 lab=trim22}
C {lab_pin.sym} 880 3300 0 0 {name=l322 lab=s4t}
C {lab_pin.sym} 920 3330 0 0 {name=l323 lab=vss}
C {lab_pin.sym} 920 3300 0 0 {name=l324 lab=vss}
C {capa.sym} 1200 3300 0 0 {name=CT22 value=\{0.08e-15*cscale\} footprint=1206 device="ceramic capacitor" m=1}
C {lab_pin.sym} 1200 3270 0 0 {name=l325 lab=trim22}
C {lab_pin.sym} 1200 3330 0 0 {name=l326 lab=vss}
C {nfet.sym} 1500 3300 0 0 {name=MT23 spiceprefix=N model=nmos_lvt l=20e-9 nfin=1}
C {lab_pin.sym} 1520 3270 0 0 {name=l327 lab=clk_a}
C {lab_pin.sym} 1480 3300 0 0 {name=l328 lab=s4b}
C {lab_pin.sym} 1520 3330 0 0 {name=l329 lab=trim23}
C {lab_pin.sym} 1520 3300 0 0 {name=l330 lab=vss}
C {nfet.sym} 1800 3300 0 0 {name=MH23 spiceprefix=N model=nmos_lvt l=20e-9 nfin=1}
C {lab_pin.sym} 1820 3270 0 0 {name=l331 lab=trim23}
C {lab_pin.sym} 1780 3300 0 0 {name=l332 lab=s4t}
C {lab_pin.sym} 1820 3330 0 0 {name=l333 lab=vss}
C {lab_pin.sym} 1820 3300 0 0 {name=l334 lab=vss}
C {capa.sym} 2100 3300 0 0 {name=CT23 value=\{0.08e-15*cscale\} footprint=1206 device="ceramic capacitor" m=1}
C {lab_pin.sym} 2100 3270 0 0 {name=l335 lab=trim23}
C {lab_pin.sym} 2100 3330 0 0 {name=l336 lab=vss}
C {nfet.sym} 0 3600 0 0 {name=MT24 spiceprefix=N model=nmos_lvt l=20e-9 nfin=1}
C {lab_pin.sym} 20 3570 0 0 {name=l337 lab=clk_a}
C {lab_pin.sym} -20 3600 0 0 {name=l338 lab=s4b}
C {lab_pin.sym} 20 3630 0 0 {name=l339 lab=trim24}
C {lab_pin.sym} 20 3600 0 0 {name=l340 lab=vss}
C {nfet.sym} 300 3600 0 0 {name=MH24 spiceprefix=N model=nmos_lvt l=20e-9 nfin=1}
C {lab_pin.sym} 320 3570 0 0 {name=l341 lab=trim24}
C {lab_pin.sym} 280 3600 0 0 {name=l342 lab=s4t}
C {lab_pin.sym} 320 3630 0 0 {name=l343 lab=vss}
C {lab_pin.sym} 320 3600 0 0 {name=l344 lab=vss}
C {capa.sym} 600 3600 0 0 {name=CT24 value=\{0.08e-15*cscale\} footprint=1206 device="ceramic capacitor" m=1}
C {lab_pin.sym} 600 3570 0 0 {name=l345 lab=trim24}
C {lab_pin.sym} 600 3630 0 0 {name=l346 lab=vss}
C {nfet.sym} 900 3600 0 0 {name=MT25 spiceprefix=N model=nmos_lvt l=20e-9 nfin=1}
C {lab_pin.sym} 920 3570 0 0 {name=l347 lab=clk_a}
C {lab_pin.sym} 880 3600 0 0 {name=l348 lab=s4b}
C {lab_pin.sym} 920 3630 0 0 {name=l349 lab=trim25}
C {lab_pin.sym} 920 3600 0 0 {name=l350 lab=vss}
C {nfet.sym} 1200 3600 0 0 {name=MH25 spiceprefix=N model=nmos_lvt l=20e-9 nfin=1}
C {lab_pin.sym} 1220 3570 0 0 {name=l351 lab=trim25}
C {lab_pin.sym} 1180 3600 0 0 {name=l352 lab=s4t}
C {lab_pin.sym} 1220 3630 0 0 {name=l353 lab=vss}
C {lab_pin.sym} 1220 3600 0 0 {name=l354 lab=vss}
C {capa.sym} 1500 3600 0 0 {name=CT25 value=\{0.08e-15*cscale\} footprint=1206 device="ceramic capacitor" m=1}
C {lab_pin.sym} 1500 3570 0 0 {name=l355 lab=trim25}
C {lab_pin.sym} 1500 3630 0 0 {name=l356 lab=vss}
C {nfet.sym} 1800 3600 0 0 {name=MT26 spiceprefix=N model=nmos_lvt l=20e-9 nfin=1}
C {lab_pin.sym} 1820 3570 0 0 {name=l357 lab=clk_a}
C {lab_pin.sym} 1780 3600 0 0 {name=l358 lab=s4b}
C {lab_pin.sym} 1820 3630 0 0 {name=l359 lab=trim26}
C {lab_pin.sym} 1820 3600 0 0 {name=l360 lab=vss}
C {nfet.sym} 2100 3600 0 0 {name=MH26 spiceprefix=N model=nmos_lvt l=20e-9 nfin=1}
C {lab_pin.sym} 2120 3570 0 0 {name=l361 lab=trim26}
C {lab_pin.sym} 2080 3600 0 0 {name=l362 lab=s4t}
C {lab_pin.sym} 2120 3630 0 0 {name=l363 lab=vss}
C {lab_pin.sym} 2120 3600 0 0 {name=l364 lab=vss}
C {capa.sym} 0 3900 0 0 {name=CT26 value=\{0.08e-15*cscale\} footprint=1206 device="ceramic capacitor" m=1}
C {lab_pin.sym} 0 3870 0 0 {name=l365 lab=trim26}
C {lab_pin.sym} 0 3930 0 0 {name=l366 lab=vss}
C {nfet.sym} 300 3900 0 0 {name=MT27 spiceprefix=N model=nmos_lvt l=20e-9 nfin=1}
C {lab_pin.sym} 320 3870 0 0 {name=l367 lab=clk_a}
C {lab_pin.sym} 280 3900 0 0 {name=l368 lab=s4b}
C {lab_pin.sym} 320 3930 0 0 {name=l369 lab=trim27}
C {lab_pin.sym} 320 3900 0 0 {name=l370 lab=vss}
C {nfet.sym} 600 3900 0 0 {name=MH27 spiceprefix=N model=nmos_lvt l=20e-9 nfin=1}
C {lab_pin.sym} 620 3870 0 0 {name=l371 lab=trim27}
C {lab_pin.sym} 580 3900 0 0 {name=l372 lab=s4t}
C {lab_pin.sym} 620 3930 0 0 {name=l373 lab=vss}
C {lab_pin.sym} 620 3900 0 0 {name=l374 lab=vss}
C {capa.sym} 900 3900 0 0 {name=CT27 value=\{0.08e-15*cscale\} footprint=1206 device="ceramic capacitor" m=1}
C {lab_pin.sym} 900 3870 0 0 {name=l375 lab=trim27}
C {lab_pin.sym} 900 3930 0 0 {name=l376 lab=vss}
C {nfet.sym} 1200 3900 0 0 {name=MT28 spiceprefix=N model=nmos_lvt l=20e-9 nfin=1}
C {lab_pin.sym} 1220 3870 0 0 {name=l377 lab=clk_a}
C {lab_pin.sym} 1180 3900 0 0 {name=l378 lab=s4b}
C {lab_pin.sym} 1220 3930 0 0 {name=l379 lab=trim28}
C {lab_pin.sym} 1220 3900 0 0 {name=l380 lab=vss}
C {nfet.sym} 1500 3900 0 0 {name=MH28 spiceprefix=N model=nmos_lvt l=20e-9 nfin=1}
C {lab_pin.sym} 1520 3870 0 0 {name=l381 lab=trim28}
C {lab_pin.sym} 1480 3900 0 0 {name=l382 lab=s4t}
C {lab_pin.sym} 1520 3930 0 0 {name=l383 lab=vss}
C {lab_pin.sym} 1520 3900 0 0 {name=l384 lab=vss}
C {capa.sym} 1800 3900 0 0 {name=CT28 value=\{0.08e-15*cscale\} footprint=1206 device="ceramic capacitor" m=1}
C {lab_pin.sym} 1800 3870 0 0 {name=l385 lab=trim28}
C {lab_pin.sym} 1800 3930 0 0 {name=l386 lab=vss}
C {nfet.sym} 2100 3900 0 0 {name=MT29 spiceprefix=N model=nmos_lvt l=20e-9 nfin=1}
C {lab_pin.sym} 2120 3870 0 0 {name=l387 lab=clk_a}
C {lab_pin.sym} 2080 3900 0 0 {name=l388 lab=s4b}
C {lab_pin.sym} 2120 3930 0 0 {name=l389 lab=trim29}
C {lab_pin.sym} 2120 3900 0 0 {name=l390 lab=vss}
C {nfet.sym} 0 4200 0 0 {name=MH29 spiceprefix=N model=nmos_lvt l=20e-9 nfin=1}
C {lab_pin.sym} 20 4170 0 0 {name=l391 lab=trim29}
C {lab_pin.sym} -20 4200 0 0 {name=l392 lab=s4t}
C {lab_pin.sym} 20 4230 0 0 {name=l393 lab=vss}
C {lab_pin.sym} 20 4200 0 0 {name=l394 lab=vss}
C {capa.sym} 300 4200 0 0 {name=CT29 value=\{0.08e-15*cscale\} footprint=1206 device="ceramic capacitor" m=1}
C {lab_pin.sym} 300 4170 0 0 {name=l395 lab=trim29}
C {lab_pin.sym} 300 4230 0 0 {name=l396 lab=vss}
C {nfet.sym} 600 4200 0 0 {name=MT30 spiceprefix=N model=nmos_lvt l=20e-9 nfin=1}
C {lab_pin.sym} 620 4170 0 0 {name=l397 lab=clk_a}
C {lab_pin.sym} 580 4200 0 0 {name=l398 lab=s4b}
C {lab_pin.sym} 620 4230 0 0 {name=l399 lab=trim30}
C {lab_pin.sym} 620 4200 0 0 {name=l400 lab=vss}
C {nfet.sym} 900 4200 0 0 {name=MH30 spiceprefix=N model=nmos_lvt l=20e-9 nfin=1}
C {lab_pin.sym} 920 4170 0 0 {name=l401 lab=trim30}
C {lab_pin.sym} 880 4200 0 0 {name=l402 lab=s4t}
C {lab_pin.sym} 920 4230 0 0 {name=l403 lab=vss}
C {lab_pin.sym} 920 4200 0 0 {name=l404 lab=vss}
C {capa.sym} 1200 4200 0 0 {name=CT30 value=\{0.08e-15*cscale\} footprint=1206 device="ceramic capacitor" m=1}
C {lab_pin.sym} 1200 4170 0 0 {name=l405 lab=trim30}
C {lab_pin.sym} 1200 4230 0 0 {name=l406 lab=vss}
C {pfet.sym} 1500 4200 0 0 {name=MF1 spiceprefix=N model=pmos_lvt l=20e-9 nfin=2}
C {lab_pin.sym} 1520 4170 0 0 {name=l407 lab=f_a}
C {lab_pin.sym} 1480 4200 0 0 {name=l408 lab=div_b}
C {lab_pin.sym} 1520 4230 0 0 {name=l409 lab=vdd}
C {lab_pin.sym} 1520 4200 0 0 {name=l410 lab=vdd}
T {tspc input stage} 1530 4245 0 0 0.15 0.15 {}
C {pfet.sym} 1800 4200 0 0 {name=MF2 spiceprefix=N model=pmos_lvt l=20e-9 nfin=2}
C {lab_pin.sym} 1820 4170 0 0 {name=l411 lab=f_x}
C {lab_pin.sym} 1780 4200 0 0 {name=l412 lab=clk}
C {lab_pin.sym} 1820 4230 0 0 {name=l413 lab=f_a}
C {lab_pin.sym} 1820 4200 0 0 {name=l414 lab=vdd}
C {nfet.sym} 2100 4200 0 0 {name=MF3 spiceprefix=N model=nmos_lvt l=20e-9 nfin=1}
C {lab_pin.sym} 2120 4170 0 0 {name=l415 lab=f_x}
C {lab_pin.sym} 2080 4200 0 0 {name=l416 lab=div_b}
C {lab_pin.sym} 2120 4230 0 0 {name=l417 lab=vss}
C {lab_pin.sym} 2120 4200 0 0 {name=l418 lab=vss}
C {pfet.sym} 0 4500 0 0 {name=MF4 spiceprefix=N model=pmos_lvt l=20e-9 nfin=1}
C {lab_pin.sym} 20 4470 0 0 {name=l419 lab=f_y}
C {lab_pin.sym} -20 4500 0 0 {name=l420 lab=clk}
C {lab_pin.sym} 20 4530 0 0 {name=l421 lab=vdd}
C {lab_pin.sym} 20 4500 0 0 {name=l422 lab=vdd}
T {precharged while clk is low} 30 4545 0 0 0.15 0.15 {}
C {nfet.sym} 300 4500 0 0 {name=MF5 spiceprefix=N model=nmos_lvt l=20e-9 nfin=2}
C {lab_pin.sym} 320 4470 0 0 {name=l423 lab=f_y}
C {lab_pin.sym} 280 4500 0 0 {name=l424 lab=f_x}
C {lab_pin.sym} 320 4530 0 0 {name=l425 lab=f_b}
C {lab_pin.sym} 320 4500 0 0 {name=l426 lab=vss}
C {nfet.sym} 600 4500 0 0 {name=MF6 spiceprefix=N model=nmos_lvt l=20e-9 nfin=2}
C {lab_pin.sym} 620 4470 0 0 {name=l427 lab=f_b}
C {lab_pin.sym} 580 4500 0 0 {name=l428 lab=clk}
C {lab_pin.sym} 620 4530 0 0 {name=l429 lab=vss}
C {lab_pin.sym} 620 4500 0 0 {name=l430 lab=vss}
C {pfet.sym} 900 4500 0 0 {name=MF7 spiceprefix=N model=pmos_lvt l=20e-9 nfin=1}
C {lab_pin.sym} 920 4470 0 0 {name=l431 lab=f_q}
C {lab_pin.sym} 880 4500 0 0 {name=l432 lab=f_y}
C {lab_pin.sym} 920 4530 0 0 {name=l433 lab=vdd}
C {lab_pin.sym} 920 4500 0 0 {name=l434 lab=vdd}
T {output stage} 930 4545 0 0 0.15 0.15 {}
C {nfet.sym} 1200 4500 0 0 {name=MF8 spiceprefix=N model=nmos_lvt l=20e-9 nfin=2}
C {lab_pin.sym} 1220 4470 0 0 {name=l435 lab=f_q}
C {lab_pin.sym} 1180 4500 0 0 {name=l436 lab=clk}
C {lab_pin.sym} 1220 4530 0 0 {name=l437 lab=f_c}
C {lab_pin.sym} 1220 4500 0 0 {name=l438 lab=vss}
C {nfet.sym} 1500 4500 0 0 {name=MF9 spiceprefix=N model=nmos_lvt l=20e-9 nfin=2}
C {lab_pin.sym} 1520 4470 0 0 {name=l439 lab=f_c}
C {lab_pin.sym} 1480 4500 0 0 {name=l440 lab=f_y}
C {lab_pin.sym} 1520 4530 0 0 {name=l441 lab=vss}
C {lab_pin.sym} 1520 4500 0 0 {name=l442 lab=vss}
C {pfet.sym} 1800 4500 0 0 {name=MOP spiceprefix=N model=pmos_lvt l=20e-9 nfin=1}
C {lab_pin.sym} 1820 4470 0 0 {name=l443 lab=early}
C {lab_pin.sym} 1780 4500 0 0 {name=l444 lab=f_q}
C {lab_pin.sym} 1820 4530 0 0 {name=l445 lab=vdd}
C {lab_pin.sym} 1820 4500 0 0 {name=l446 lab=vdd}
T {output inverter} 1830 4545 0 0 0.15 0.15 {}
C {nfet.sym} 2100 4500 0 0 {name=MON spiceprefix=N model=nmos_lvt l=20e-9 nfin=1}
C {lab_pin.sym} 2120 4470 0 0 {name=l447 lab=early}
C {lab_pin.sym} 2080 4500 0 0 {name=l448 lab=f_q}
C {lab_pin.sym} 2120 4530 0 0 {name=l449 lab=vss}
C {lab_pin.sym} 2120 4500 0 0 {name=l450 lab=vss}
C {pfet.sym} 0 4800 0 0 {name=MD1P spiceprefix=N model=pmos_lvt l=20e-9 nfin=4}
C {lab_pin.sym} 20 4770 0 0 {name=l451 lab=div_a}
C {lab_pin.sym} -20 4800 0 0 {name=l452 lab=div}
C {lab_pin.sym} 20 4830 0 0 {name=l453 lab=vdd}
C {lab_pin.sym} 20 4800 0 0 {name=l454 lab=vdd}
T {copy of the clock buffer, so div sees the load and delay of ref} 30 4845 0 0 0.15 0.15 {}
C {nfet.sym} 300 4800 0 0 {name=MD1N spiceprefix=N model=nmos_lvt l=20e-9 nfin=4}
C {lab_pin.sym} 320 4770 0 0 {name=l455 lab=div_a}
C {lab_pin.sym} 280 4800 0 0 {name=l456 lab=div}
C {lab_pin.sym} 320 4830 0 0 {name=l457 lab=vss}
C {lab_pin.sym} 320 4800 0 0 {name=l458 lab=vss}
C {pfet.sym} 600 4800 0 0 {name=MD2P spiceprefix=N model=pmos_lvt l=20e-9 nfin=2}
C {lab_pin.sym} 620 4770 0 0 {name=l459 lab=div_b}
C {lab_pin.sym} 580 4800 0 0 {name=l460 lab=div_a}
C {lab_pin.sym} 620 4830 0 0 {name=l461 lab=vdd}
C {lab_pin.sym} 620 4800 0 0 {name=l462 lab=vdd}
C {nfet.sym} 900 4800 0 0 {name=MD2N spiceprefix=N model=nmos_lvt l=20e-9 nfin=2}
C {lab_pin.sym} 920 4770 0 0 {name=l463 lab=div_b}
C {lab_pin.sym} 880 4800 0 0 {name=l464 lab=div_a}
C {lab_pin.sym} 920 4830 0 0 {name=l465 lab=vss}
C {lab_pin.sym} 920 4800 0 0 {name=l466 lab=vss}
C {nfet.sym} 1200 4800 0 0 {name=MDT1 spiceprefix=N model=nmos_lvt l=20e-9 nfin=16}
C {lab_pin.sym} 1220 4770 0 0 {name=l467 lab=div_a}
C {lab_pin.sym} 1180 4800 0 0 {name=l468 lab=vdd}
C {lab_pin.sym} 1220 4830 0 0 {name=l469 lab=dummy_on}
C {lab_pin.sym} 1220 4800 0 0 {name=l470 lab=vss}
T {the 16 trim units on at code 0, merged} 1230 4845 0 0 0.15 0.15 {}
C {nfet.sym} 1500 4800 0 0 {name=MDH1 spiceprefix=N model=nmos_lvt l=20e-9 nfin=16}
C {lab_pin.sym} 1520 4770 0 0 {name=l471 lab=dummy_on}
C {lab_pin.sym} 1480 4800 0 0 {name=l472 lab=vss}
C {lab_pin.sym} 1520 4830 0 0 {name=l473 lab=vss}
C {lab_pin.sym} 1520 4800 0 0 {name=l474 lab=vss}
C {capa.sym} 1800 4800 0 0 {name=CD1 value=\{16*0.08e-15*cscale+15*cwire\} footprint=1206 device="ceramic capacitor" m=1}
C {lab_pin.sym} 1800 4770 0 0 {name=l475 lab=dummy_on}
C {lab_pin.sym} 1800 4830 0 0 {name=l476 lab=vss}
T {also the 15 wire loads the merge drops} 1830 4845 0 0 0.15 0.15 {}
C {nfet.sym} 0 5100 0 0 {name=MDT2 spiceprefix=N model=nmos_lvt l=20e-9 nfin=15}
C {lab_pin.sym} 20 5070 0 0 {name=l477 lab=div_a}
C {lab_pin.sym} -20 5100 0 0 {name=l478 lab=vss}
C {lab_pin.sym} 20 5130 0 0 {name=l479 lab=dummy_off}
C {lab_pin.sym} 20 5100 0 0 {name=l480 lab=vss}
T {the 15 trim units off at code 0, merged} 30 5145 0 0 0.15 0.15 {}
C {nfet.sym} 300 5100 0 0 {name=MDH2 spiceprefix=N model=nmos_lvt l=20e-9 nfin=15}
C {lab_pin.sym} 320 5070 0 0 {name=l481 lab=dummy_off}
C {lab_pin.sym} 280 5100 0 0 {name=l482 lab=vdd}
C {lab_pin.sym} 320 5130 0 0 {name=l483 lab=vss}
C {lab_pin.sym} 320 5100 0 0 {name=l484 lab=vss}
C {capa.sym} 600 5100 0 0 {name=CD2 value=\{15*0.08e-15*cscale+14*cwire\} footprint=1206 device="ceramic capacitor" m=1}
C {lab_pin.sym} 600 5070 0 0 {name=l485 lab=dummy_off}
C {lab_pin.sym} 600 5130 0 0 {name=l486 lab=vss}
C {pfet.sym} 900 5100 0 0 {name=MDLP spiceprefix=N model=pmos_lvt l=20e-9 nfin=1}
C {lab_pin.sym} 920 5070 0 0 {name=l487 lab=vdd}
C {lab_pin.sym} 880 5100 0 0 {name=l488 lab=div_b}
C {lab_pin.sym} 920 5130 0 0 {name=l489 lab=vdd}
C {lab_pin.sym} 920 5100 0 0 {name=l490 lab=vdd}
T {gate load that clk carries beyond the two tspc inputs} 930 5145 0 0 0.15 0.15 {}
C {nfet.sym} 1200 5100 0 0 {name=MDLN spiceprefix=N model=nmos_lvt l=20e-9 nfin=3}
C {lab_pin.sym} 1220 5070 0 0 {name=l491 lab=vss}
C {lab_pin.sym} 1180 5100 0 0 {name=l492 lab=div_b}
C {lab_pin.sym} 1220 5130 0 0 {name=l493 lab=vss}
C {lab_pin.sym} 1220 5100 0 0 {name=l494 lab=vss}
T {Clock delay rises with the signed trim s4..s0, so a higher code samples div later. div passes a copy of the clock buffer and of its load at code 0.} -400 -200 0 0 0.25 0.25 {}
