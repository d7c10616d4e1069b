v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=en}
C {iopin.sym} -400 40 0 0 {name=p2 lab=n1}
C {iopin.sym} -400 80 0 0 {name=p3 lab=n2}
C {iopin.sym} -400 120 0 0 {name=p4 lab=n3}
C {ipin.sym} -400 160 0 0 {name=p5 lab=b0}
C {ipin.sym} -400 200 0 0 {name=p6 lab=b1}
C {ipin.sym} -400 240 0 0 {name=p7 lab=b2}
C {ipin.sym} -400 280 0 0 {name=p8 lab=b3}
C {ipin.sym} -400 320 0 0 {name=p9 lab=t0}
C {ipin.sym} -400 360 0 0 {name=p10 lab=t1}
C {ipin.sym} -400 400 0 0 {name=p11 lab=t2}
C {iopin.sym} -400 440 0 0 {name=p12 lab=vdd_ring}
C {iopin.sym} -400 480 0 0 {name=p13 lab=vdd}
C {iopin.sym} -400 520 0 0 {name=p14 lab=vss}
C {nfet.sym} 0 0 0 0 {name=MEN spiceprefix=N model=nmos_slvt l=20e-9 nfin=3200}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=foot}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {enable foot shared by the stages, about 1 ohm} 30 45 0 0 0.15 0.15 {}
C {pfet.sym} 300 0 0 0 {name=MP1 spiceprefix=N model=pmos_lvt l=70e-9 nfin=2400}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=n1}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=n3}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=vdd_ring}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vdd_ring}
T {stage pull-up: 3.5x min l, for flicker; about 3 mA at 6 GHz} 330 45 0 0 0.15 0.15 {}
C {nfet.sym} 600 0 0 0 {name=MN1 spiceprefix=N model=nmos_lvt l=70e-9 nfin=1380}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=n1}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=n3}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=foot}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vss}
T {stage pull-down, weaker than the pull-up by the trim legs' balance: code 4 puts c0 near zero at typical mid-window} 630 45 0 0 0.15 0.15 {}
C {nfet.sym} 900 0 0 0 {name=MNT1_0 spiceprefix=N model=nmos_lvt l=20e-9 nfin=11}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=n1}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=n3}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=pd1_0}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=vss}
T {pull-down trim leg, on with its bit: 11 fins move c0 about 0.006 at typical; minimum l, since a 70 nm leg of the same strength loads the previous node four times more} 930 45 0 0 0.15 0.15 {}
C {nfet.sym} 1200 0 0 0 {name=MNS1_0 spiceprefix=N model=nmos_lvt l=20e-9 nfin=22}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=pd1_0}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=t0}
C {lab_pin.sym} 1220 30 0 0 {name=l19 lab=foot}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=vss}
T {leg switch, twice the leg} 1230 45 0 0 0.15 0.15 {}
C {nfet.sym} 1500 0 0 0 {name=MNT1_1 spiceprefix=N model=nmos_lvt l=20e-9 nfin=22}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 lab=n1}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=n3}
C {lab_pin.sym} 1520 30 0 0 {name=l23 lab=pd1_1}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=vss}
C {nfet.sym} 1800 0 0 0 {name=MNS1_1 spiceprefix=N model=nmos_lvt l=20e-9 nfin=44}
C {lab_pin.sym} 1820 -30 0 0 {name=l25 lab=pd1_1}
C {lab_pin.sym} 1780 0 0 0 {name=l26 lab=t1}
C {lab_pin.sym} 1820 30 0 0 {name=l27 lab=foot}
C {lab_pin.sym} 1820 0 0 0 {name=l28 lab=vss}
C {nfet.sym} 2100 0 0 0 {name=MNT1_2 spiceprefix=N model=nmos_lvt l=20e-9 nfin=44}
C {lab_pin.sym} 2120 -30 0 0 {name=l29 lab=n1}
C {lab_pin.sym} 2080 0 0 0 {name=l30 lab=n3}
C {lab_pin.sym} 2120 30 0 0 {name=l31 lab=pd1_2}
C {lab_pin.sym} 2120 0 0 0 {name=l32 lab=vss}
C {nfet.sym} 0 300 0 0 {name=MNS1_2 spiceprefix=N model=nmos_lvt l=20e-9 nfin=88}
C {lab_pin.sym} 20 270 0 0 {name=l33 lab=pd1_2}
C {lab_pin.sym} -20 300 0 0 {name=l34 lab=t2}
C {lab_pin.sym} 20 330 0 0 {name=l35 lab=foot}
C {lab_pin.sym} 20 300 0 0 {name=l36 lab=vss}
C {capa.sym} 600 300 0 0 {name=CB1_0 value=\{19e-15*cscale\}}
C {lab_pin.sym} 600 270 0 0 {name=l39 lab=n1}
C {lab_pin.sym} 600 330 0 0 {name=l40 lab=cb1_0}
T {band bank, binary, no fixed load: LSB a 5 % step at band 0 of the slow corner} 630 345 0 0 0.15 0.15 {}
C {nfet.sym} 900 300 0 0 {name=MB1_0 spiceprefix=N model=nmos_lvt l=20e-9 nfin=32}
C {lab_pin.sym} 920 270 0 0 {name=l41 lab=cb1_0}
C {lab_pin.sym} 880 300 0 0 {name=l42 lab=b0}
C {lab_pin.sym} 920 330 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 920 300 0 0 {name=l44 lab=vss}
T {band switch, R C under 5 ps} 930 345 0 0 0.15 0.15 {}
C {res.sym} 1200 300 0 0 {name=RB1_0 value=\{500e3*rscale\}}
C {lab_pin.sym} 1200 270 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 1200 330 0 0 {name=l46 lab=cb1_0}
T {holds an open switch at vdd, so the swing never turns it on} 1230 345 0 0 0.15 0.15 {}
C {capa.sym} 1500 300 0 0 {name=CB1_1 value=\{38e-15*cscale\}}
C {lab_pin.sym} 1500 270 0 0 {name=l47 lab=n1}
C {lab_pin.sym} 1500 330 0 0 {name=l48 lab=cb1_1}
C {nfet.sym} 1800 300 0 0 {name=MB1_1 spiceprefix=N model=nmos_lvt l=20e-9 nfin=64}
C {lab_pin.sym} 1820 270 0 0 {name=l49 lab=cb1_1}
C {lab_pin.sym} 1780 300 0 0 {name=l50 lab=b1}
C {lab_pin.sym} 1820 330 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 1820 300 0 0 {name=l52 lab=vss}
C {res.sym} 2100 300 0 0 {name=RB1_1 value=\{500e3*rscale\}}
C {lab_pin.sym} 2100 270 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 2100 330 0 0 {name=l54 lab=cb1_1}
C {capa.sym} 0 600 0 0 {name=CB1_2 value=\{76e-15*cscale\}}
C {lab_pin.sym} 0 570 0 0 {name=l55 lab=n1}
C {lab_pin.sym} 0 630 0 0 {name=l56 lab=cb1_2}
C {nfet.sym} 300 600 0 0 {name=MB1_2 spiceprefix=N model=nmos_lvt l=20e-9 nfin=128}
C {lab_pin.sym} 320 570 0 0 {name=l57 lab=cb1_2}
C {lab_pin.sym} 280 600 0 0 {name=l58 lab=b2}
C {lab_pin.sym} 320 630 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 320 600 0 0 {name=l60 lab=vss}
C {res.sym} 600 600 0 0 {name=RB1_2 value=\{500e3*rscale\}}
C {lab_pin.sym} 600 570 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 600 630 0 0 {name=l62 lab=cb1_2}
C {capa.sym} 900 600 0 0 {name=CM1 value=\{152e-15*cscale\}}
C {lab_pin.sym} 900 570 0 0 {name=l63 lab=n1}
C {lab_pin.sym} 900 630 0 0 {name=l64 lab=cm1}
T {band bank MSB, a group of its own} 930 645 0 0 0.15 0.15 {}
C {nfet.sym} 1200 600 0 0 {name=MM1 spiceprefix=N model=nmos_lvt l=20e-9 nfin=256}
C {lab_pin.sym} 1220 570 0 0 {name=l65 lab=cm1}
C {lab_pin.sym} 1180 600 0 0 {name=l66 lab=b3}
C {lab_pin.sym} 1220 630 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1220 600 0 0 {name=l68 lab=vss}
T {MSB switch} 1230 645 0 0 0.15 0.15 {}
C {res.sym} 1500 600 0 0 {name=RM1 value=\{500e3*rscale\}}
C {lab_pin.sym} 1500 570 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 1500 630 0 0 {name=l70 lab=cm1}
C {pfet.sym} 1800 600 0 0 {name=MP2 spiceprefix=N model=pmos_lvt l=70e-9 nfin=2400}
C {lab_pin.sym} 1820 570 0 0 {name=l71 lab=n2}
C {lab_pin.sym} 1780 600 0 0 {name=l72 lab=n1}
C {lab_pin.sym} 1820 630 0 0 {name=l73 lab=vdd_ring}
C {lab_pin.sym} 1820 600 0 0 {name=l74 lab=vdd_ring}
C {nfet.sym} 2100 600 0 0 {name=MN2 spiceprefix=N model=nmos_lvt l=70e-9 nfin=1380}
C {lab_pin.sym} 2120 570 0 0 {name=l75 lab=n2}
C {lab_pin.sym} 2080 600 0 0 {name=l76 lab=n1}
C {lab_pin.sym} 2120 630 0 0 {name=l77 lab=foot}
C {lab_pin.sym} 2120 600 0 0 {name=l78 lab=vss}
C {nfet.sym} 0 900 0 0 {name=MNT2_0 spiceprefix=N model=nmos_lvt l=20e-9 nfin=11}
C {lab_pin.sym} 20 870 0 0 {name=l79 lab=n2}
C {lab_pin.sym} -20 900 0 0 {name=l80 lab=n1}
C {lab_pin.sym} 20 930 0 0 {name=l81 lab=pd2_0}
C {lab_pin.sym} 20 900 0 0 {name=l82 lab=vss}
C {nfet.sym} 300 900 0 0 {name=MNS2_0 spiceprefix=N model=nmos_lvt l=20e-9 nfin=22}
C {lab_pin.sym} 320 870 0 0 {name=l83 lab=pd2_0}
C {lab_pin.sym} 280 900 0 0 {name=l84 lab=t0}
C {lab_pin.sym} 320 930 0 0 {name=l85 lab=foot}
C {lab_pin.sym} 320 900 0 0 {name=l86 lab=vss}
C {nfet.sym} 600 900 0 0 {name=MNT2_1 spiceprefix=N model=nmos_lvt l=20e-9 nfin=22}
C {lab_pin.sym} 620 870 0 0 {name=l87 lab=n2}
C {lab_pin.sym} 580 900 0 0 {name=l88 lab=n1}
C {lab_pin.sym} 620 930 0 0 {name=l89 lab=pd2_1}
C {lab_pin.sym} 620 900 0 0 {name=l90 lab=vss}
C {nfet.sym} 900 900 0 0 {name=MNS2_1 spiceprefix=N model=nmos_lvt l=20e-9 nfin=44}
C {lab_pin.sym} 920 870 0 0 {name=l91 lab=pd2_1}
C {lab_pin.sym} 880 900 0 0 {name=l92 lab=t1}
C {lab_pin.sym} 920 930 0 0 {name=l93 lab=foot}
C {lab_pin.sym} 920 900 0 0 {name=l94 lab=vss}
C {nfet.sym} 1200 900 0 0 {name=MNT2_2 spiceprefix=N model=nmos_lvt l=20e-9 nfin=44}
C {lab_pin.sym} 1220 870 0 0 {name=l95 lab=n2}
C {lab_pin.sym} 1180 900 0 0 {name=l96 lab=n1}
C {lab_pin.sym} 1220 930 0 0 {name=l97 lab=pd2_2}
C {lab_pin.sym} 1220 900 0 0 {name=l98 lab=vss}
C {nfet.sym} 1500 900 0 0 {name=MNS2_2 spiceprefix=N model=nmos_lvt l=20e-9 nfin=88}
C {lab_pin.sym} 1520 870 0 0 {name=l99 lab=pd2_2}
C {lab_pin.sym} 1480 900 0 0 {name=l100 lab=t2}
C {lab_pin.sym} 1520 930 0 0 {name=l101 lab=foot}
C {lab_pin.sym} 1520 900 0 0 {name=l102 lab=vss}
C {capa.sym} 2100 900 0 0 {name=CB2_0 value=\{19e-15*cscale\}}
C {lab_pin.sym} 2100 870 0 0 {name=l105 lab=n2}
C {lab_pin.sym} 2100 930 0 0 {name=l106 lab=cb2_0}
C {nfet.sym} 0 1200 0 0 {name=MB2_0 spiceprefix=N model=nmos_lvt l=20e-9 nfin=32}
C {lab_pin.sym} 20 1170 0 0 {name=l107 lab=cb2_0}
C {lab_pin.sym} -20 1200 0 0 {name=l108 lab=b0}
C {lab_pin.sym} 20 1230 0 0 {name=l109 lab=vss}
C {lab_pin.sym} 20 1200 0 0 {name=l110 lab=vss}
C {res.sym} 300 1200 0 0 {name=RB2_0 value=\{500e3*rscale\}}
C {lab_pin.sym} 300 1170 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 300 1230 0 0 {name=l112 lab=cb2_0}
C {capa.sym} 600 1200 0 0 {name=CB2_1 value=\{38e-15*cscale\}}
C {lab_pin.sym} 600 1170 0 0 {name=l113 lab=n2}
C {lab_pin.sym} 600 1230 0 0 {name=l114 lab=cb2_1}
C {nfet.sym} 900 1200 0 0 {name=MB2_1 spiceprefix=N model=nmos_lvt l=20e-9 nfin=64}
C {lab_pin.sym} 920 1170 0 0 {name=l115 lab=cb2_1}
C {lab_pin.sym} 880 1200 0 0 {name=l116 lab=b1}
C {lab_pin.sym} 920 1230 0 0 {name=l117 lab=vss}
C {lab_pin.sym} 920 1200 0 0 {name=l118 lab=vss}
C {res.sym} 1200 1200 0 0 {name=RB2_1 value=\{500e3*rscale\}}
C {lab_pin.sym} 1200 1170 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} 1200 1230 0 0 {name=l120 lab=cb2_1}
C {capa.sym} 1500 1200 0 0 {name=CB2_2 value=\{76e-15*cscale\}}
C {lab_pin.sym} 1500 1170 0 0 {name=l121 lab=n2}
C {lab_pin.sym} 1500 1230 0 0 {name=l122 lab=cb2_2}
C {nfet.sym} 1800 1200 0 0 {name=MB2_2 spiceprefix=N model=nmos_lvt l=20e-9 nfin=128}
C {lab_pin.sym} 1820 1170 0 0 {name=l123 lab=cb2_2}
C {lab_pin.sym} 1780 1200 0 0 {name=l124 lab=b2}
C {lab_pin.sym} 1820 1230 0 0 {name=l125 lab=vss}
C {lab_pin.sym} 1820 1200 0 0 {name=l126 lab=vss}
C {res.sym} 2100 1200 0 0 {name=RB2_2 value=\{500e3*rscale\}}
C {lab_pin.sym} 2100 1170 0 0 {name=l127 lab=vdd}
C {lab_pin.sym} 2100 1230 0 0 {name=l128 lab=cb2_2}
C {capa.sym} 0 1500 0 0 {name=CM2 value=\{152e-15*cscale\}}
C {lab_pin.sym} 0 1470 0 0 {name=l129 lab=n2}
C {lab_pin.sym} 0 1530 0 0 {name=l130 lab=cm2}
C {nfet.sym} 300 1500 0 0 {name=MM2 spiceprefix=N model=nmos_lvt l=20e-9 nfin=256}
C {lab_pin.sym} 320 1470 0 0 {name=l131 lab=cm2}
C {lab_pin.sym} 280 1500 0 0 {name=l132 lab=b3}
C {lab_pin.sym} 320 1530 0 0 {name=l133 lab=vss}
C {lab_pin.sym} 320 1500 0 0 {name=l134 lab=vss}
C {res.sym} 600 1500 0 0 {name=RM2 value=\{500e3*rscale\}}
C {lab_pin.sym} 600 1470 0 0 {name=l135 lab=vdd}
C {lab_pin.sym} 600 1530 0 0 {name=l136 lab=cm2}
C {pfet.sym} 900 1500 0 0 {name=MP3 spiceprefix=N model=pmos_lvt l=70e-9 nfin=2400}
C {lab_pin.sym} 920 1470 0 0 {name=l137 lab=n3}
C {lab_pin.sym} 880 1500 0 0 {name=l138 lab=n2}
C {lab_pin.sym} 920 1530 0 0 {name=l139 lab=vdd_ring}
C {lab_pin.sym} 920 1500 0 0 {name=l140 lab=vdd_ring}
C {nfet.sym} 1200 1500 0 0 {name=MN3 spiceprefix=N model=nmos_lvt l=70e-9 nfin=1380}
C {lab_pin.sym} 1220 1470 0 0 {name=l141 lab=n3}
C {lab_pin.sym} 1180 1500 0 0 {name=l142 lab=n2}
C {lab_pin.sym} 1220 1530 0 0 {name=l143 lab=foot}
C {lab_pin.sym} 1220 1500 0 0 {name=l144 lab=vss}
C {nfet.sym} 1500 1500 0 0 {name=MNT3_0 spiceprefix=N model=nmos_lvt l=20e-9 nfin=11}
C {lab_pin.sym} 1520 1470 0 0 {name=l145 lab=n3}
C {lab_pin.sym} 1480 1500 0 0 {name=l146 lab=n2}
C {lab_pin.sym} 1520 1530 0 0 {name=l147 lab=pd3_0}
C {lab_pin.sym} 1520 1500 0 0 {name=l148 lab=vss}
C {nfet.sym} 1800 1500 0 0 {name=MNS3_0 spiceprefix=N model=nmos_lvt l=20e-9 nfin=22}
C {lab_pin.sym} 1820 1470 0 0 {name=l149 lab=pd3_0}
C {lab_pin.sym} 1780 1500 0 0 {name=l150 lab=t0}
C {lab_pin.sym} 1820 1530 0 0 {name=l151 lab=foot}
C {lab_pin.sym} 1820 1500 0 0 {name=l152 lab=vss}
C {nfet.sym} 2100 1500 0 0 {name=MNT3_1 spiceprefix=N model=nmos_lvt l=20e-9 nfin=22}
C {lab_pin.sym} 2120 1470 0 0 {name=l153 lab=n3}
C {lab_pin.sym} 2080 1500 0 0 {name=l154 lab=n2}
C {lab_pin.sym} 2120 1530 0 0 {name=l155 lab=pd3_1}
C {lab_pin.sym} 2120 1500 0 0 {name=l156 lab=vss}
C {nfet.sym} 0 1800 0 0 {name=MNS3_1 spiceprefix=N model=nmos_lvt l=20e-9 nfin=44}
C {lab_pin.sym} 20 1770 0 0 {name=l157 lab=pd3_1}
C {lab_pin.sym} -20 1800 0 0 {name=l158 lab=t1}
C {lab_pin.sym} 20 1830 0 0 {name=l159 lab=foot}
C {lab_pin.sym} 20 1800 0 0 {name=l160 lab=vss}
C {nfet.sym} 300 1800 0 0 {name=MNT3_2 spiceprefix=N model=nmos_lvt l=20e-9 nfin=44}
C {lab_pin.sym} 320 1770 0 0 {name=l161 lab=n3}
C {lab_pin.sym} 280 1800 0 0 {name=l162 lab=n2}
C {lab_pin.sym} 320 1830 0 0 {name=l163 lab=pd3_2}
C {lab_pin.sym} 320 1800 0 0 {name=l164 lab=vss}
C {nfet.sym} 600 1800 0 0 {name=MNS3_2 spiceprefix=N model=nmos_lvt l=20e-9 nfin=88}
C {lab_pin.sym} 620 1770 0 0 {name=l165 lab=pd3_2}
C {lab_pin.sym} 580 1800 0 0 {name=l166 lab=t2}
C {lab_pin.sym} 620 1830 0 0 {name=l167 lab=foot}
C {lab_pin.sym} 620 1800 0 0 {name=l168 lab=vss}
C {capa.sym} 1200 1800 0 0 {name=CB3_0 value=\{19e-15*cscale\}}
C {lab_pin.sym} 1200 1770 0 0 {name=l171 lab=n3}
C {lab_pin.sym} 1200 1830 0 0 {name=l172 lab=cb3_0}
C {nfet.sym} 1500 1800 0 0 {name=MB3_0 spiceprefix=N model=nmos_lvt l=20e-9 nfin=32}
C {lab_pin.sym} 1520 1770 0 0 {name=l173 lab=cb3_0}
C {lab_pin.sym} 1480 1800 0 0 {name=l174 lab=b0}
C {lab_pin.sym} 1520 1830 0 0 {name=l175 lab=vss}
C {lab_pin.sym} 1520 1800 0 0 {name=l176 lab=vss}
C {res.sym} 1800 1800 0 0 {name=RB3_0 value=\{500e3*rscale\}}
C {lab_pin.sym} 1800 1770 0 0 {name=l177 lab=vdd}
C {lab_pin.sym} 1800 1830 0 0 {name=l178 lab=cb3_0}
C {capa.sym} 2100 1800 0 0 {name=CB3_1 value=\{38e-15*cscale\}}
C {lab_pin.sym} 2100 1770 0 0 {name=l179 lab=n3}
C {lab_pin.sym} 2100 1830 0 0 {name=l180 lab=cb3_1}
C {nfet.sym} 0 2100 0 0 {name=MB3_1 spiceprefix=N model=nmos_lvt l=20e-9 nfin=64}
C {lab_pin.sym} 20 2070 0 0 {name=l181 lab=cb3_1}
C {lab_pin.sym} -20 2100 0 0 {name=l182 lab=b1}
C {lab_pin.sym} 20 2130 0 0 {name=l183 lab=vss}
C {lab_pin.sym} 20 2100 0 0 {name=l184 lab=vss}
C {res.sym} 300 2100 0 0 {name=RB3_1 value=\{500e3*rscale\}}
C {lab_pin.sym} 300 2070 0 0 {name=l185 lab=vdd}
C {lab_pin.sym} 300 2130 0 0 {name=l186 lab=cb3_1}
C {capa.sym} 600 2100 0 0 {name=CB3_2 value=\{76e-15*cscale\}}
C {lab_pin.sym} 600 2070 0 0 {name=l187 lab=n3}
C {lab_pin.sym} 600 2130 0 0 {name=l188 lab=cb3_2}
C {nfet.sym} 900 2100 0 0 {name=MB3_2 spiceprefix=N model=nmos_lvt l=20e-9 nfin=128}
C {lab_pin.sym} 920 2070 0 0 {name=l189 lab=cb3_2}
C {lab_pin.sym} 880 2100 0 0 {name=l190 lab=b2}
C {lab_pin.sym} 920 2130 0 0 {name=l191 lab=vss}
C {lab_pin.sym} 920 2100 0 0 {name=l192 lab=vss}
C {res.sym} 1200 2100 0 0 {name=RB3_2 value=\{500e3*rscale\}}
C {lab_pin.sym} 1200 2070 0 0 {name=l193 lab=vdd}
C {lab_pin.sym} 1200 2130 0 0 {name=l194 lab=cb3_2}
C {capa.sym} 1500 2100 0 0 {name=CM3 value=\{152e-15*cscale\}}
C {lab_pin.sym} 1500 2070 0 0 {name=l195 lab=n3}
C {lab_pin.sym} 1500 2130 0 0 {name=l196 lab=cm3}
C {nfet.sym} 1800 2100 0 0 {name=MM3 spiceprefix=N model=nmos_lvt l=20e-9 nfin=256}
C {lab_pin.sym} 1820 2070 0 0 {name=l197 lab=cm3}
C {lab_pin.sym} 1780 2100 0 0 {name=l198 lab=b3}
C {lab_pin.sym} 1820 2130 0 0 {name=l199 lab=vss}
C {lab_pin.sym} 1820 2100 0 0 {name=l200 lab=vss}
C {res.sym} 2100 2100 0 0 {name=RM3 value=\{500e3*rscale\}}
C {lab_pin.sym} 2100 2070 0 0 {name=l201 lab=vdd}
C {lab_pin.sym} 2100 2130 0 0 {name=l202 lab=cm3}
C {pfet.sym} 0 2400 0 0 {name=MPT1_0 spiceprefix=N model=pmos_lvt l=20e-9 nfin=26}
C {lab_pin.sym} 20 2370 0 0 {name=l1000 lab=n1}
C {lab_pin.sym} -20 2400 0 0 {name=l1001 lab=n3}
C {lab_pin.sym} 20 2430 0 0 {name=l1002 lab=pu1_0}
C {lab_pin.sym} 20 2400 0 0 {name=l1003 lab=vdd_ring}
T {pull-up trim leg, on with its bit low, so that each code step adds pull-down and removes pull-up: 26 fins move c0 about 0.007 at typical} 30 2445 0 0 0.15 0.15 {}
C {pfet.sym} 300 2400 0 0 {name=MPS1_0 spiceprefix=N model=pmos_slvt l=20e-9 nfin=52}
C {lab_pin.sym} 320 2370 0 0 {name=l1004 lab=pu1_0}
C {lab_pin.sym} 280 2400 0 0 {name=l1005 lab=t0}
C {lab_pin.sym} 320 2430 0 0 {name=l1006 lab=vdd_ring}
C {lab_pin.sym} 320 2400 0 0 {name=l1007 lab=vdd_ring}
T {leg switch: slvt and twice the leg, since its gate sees only vdd_ring when on} 330 2445 0 0 0.15 0.15 {}
C {pfet.sym} 600 2400 0 0 {name=MPT1_1 spiceprefix=N model=pmos_lvt l=20e-9 nfin=52}
C {lab_pin.sym} 620 2370 0 0 {name=l1008 lab=n1}
C {lab_pin.sym} 580 2400 0 0 {name=l1009 lab=n3}
C {lab_pin.sym} 620 2430 0 0 {name=l1010 lab=pu1_1}
C {lab_pin.sym} 620 2400 0 0 {name=l1011 lab=vdd_ring}
C {pfet.sym} 900 2400 0 0 {name=MPS1_1 spiceprefix=N model=pmos_slvt l=20e-9 nfin=104}
C {lab_pin.sym} 920 2370 0 0 {name=l1012 lab=pu1_1}
C {lab_pin.sym} 880 2400 0 0 {name=l1013 lab=t1}
C {lab_pin.sym} 920 2430 0 0 {name=l1014 lab=vdd_ring}
C {lab_pin.sym} 920 2400 0 0 {name=l1015 lab=vdd_ring}
C {pfet.sym} 1200 2400 0 0 {name=MPT1_2 spiceprefix=N model=pmos_lvt l=20e-9 nfin=104}
C {lab_pin.sym} 1220 2370 0 0 {name=l1016 lab=n1}
C {lab_pin.sym} 1180 2400 0 0 {name=l1017 lab=n3}
C {lab_pin.sym} 1220 2430 0 0 {name=l1018 lab=pu1_2}
C {lab_pin.sym} 1220 2400 0 0 {name=l1019 lab=vdd_ring}
C {pfet.sym} 1500 2400 0 0 {name=MPS1_2 spiceprefix=N model=pmos_slvt l=20e-9 nfin=208}
C {lab_pin.sym} 1520 2370 0 0 {name=l1020 lab=pu1_2}
C {lab_pin.sym} 1480 2400 0 0 {name=l1021 lab=t2}
C {lab_pin.sym} 1520 2430 0 0 {name=l1022 lab=vdd_ring}
C {lab_pin.sym} 1520 2400 0 0 {name=l1023 lab=vdd_ring}
C {pfet.sym} 1800 2400 0 0 {name=MPT2_0 spiceprefix=N model=pmos_lvt l=20e-9 nfin=26}
C {lab_pin.sym} 1820 2370 0 0 {name=l1024 lab=n2}
C {lab_pin.sym} 1780 2400 0 0 {name=l1025 lab=n1}
C {lab_pin.sym} 1820 2430 0 0 {name=l1026 lab=pu2_0}
C {lab_pin.sym} 1820 2400 0 0 {name=l1027 lab=vdd_ring}
C {pfet.sym} 2100 2400 0 0 {name=MPS2_0 spiceprefix=N model=pmos_slvt l=20e-9 nfin=52}
C {lab_pin.sym} 2120 2370 0 0 {name=l1028 lab=pu2_0}
C {lab_pin.sym} 2080 2400 0 0 {name=l1029 lab=t0}
C {lab_pin.sym} 2120 2430 0 0 {name=l1030 lab=vdd_ring}
C {lab_pin.sym} 2120 2400 0 0 {name=l1031 lab=vdd_ring}
C {pfet.sym} 0 2700 0 0 {name=MPT2_1 spiceprefix=N model=pmos_lvt l=20e-9 nfin=52}
C {lab_pin.sym} 20 2670 0 0 {name=l1032 lab=n2}
C {lab_pin.sym} -20 2700 0 0 {name=l1033 lab=n1}
C {lab_pin.sym} 20 2730 0 0 {name=l1034 lab=pu2_1}
C {lab_pin.sym} 20 2700 0 0 {name=l1035 lab=vdd_ring}
C {pfet.sym} 300 2700 0 0 {name=MPS2_1 spiceprefix=N model=pmos_slvt l=20e-9 nfin=104}
C {lab_pin.sym} 320 2670 0 0 {name=l1036 lab=pu2_1}
C {lab_pin.sym} 280 2700 0 0 {name=l1037 lab=t1}
C {lab_pin.sym} 320 2730 0 0 {name=l1038 lab=vdd_ring}
C {lab_pin.sym} 320 2700 0 0 {name=l1039 lab=vdd_ring}
C {pfet.sym} 600 2700 0 0 {name=MPT2_2 spiceprefix=N model=pmos_lvt l=20e-9 nfin=104}
C {lab_pin.sym} 620 2670 0 0 {name=l1040 lab=n2}
C {lab_pin.sym} 580 2700 0 0 {name=l1041 lab=n1}
C {lab_pin.sym} 620 2730 0 0 {name=l1042 lab=pu2_2}
C {lab_pin.sym} 620 2700 0 0 {name=l1043 lab=vdd_ring}
C {pfet.sym} 900 2700 0 0 {name=MPS2_2 spiceprefix=N model=pmos_slvt l=20e-9 nfin=208}
C {lab_pin.sym} 920 2670 0 0 {name=l1044 lab=pu2_2}
C {lab_pin.sym} 880 2700 0 0 {name=l1045 lab=t2}
C {lab_pin.sym} 920 2730 0 0 {name=l1046 lab=vdd_ring}
C {lab_pin.sym} 920 2700 0 0 {name=l1047 lab=vdd_ring}
C {pfet.sym} 1200 2700 0 0 {name=MPT3_0 spiceprefix=N model=pmos_lvt l=20e-9 nfin=26}
C {lab_pin.sym} 1220 2670 0 0 {name=l1048 lab=n3}
C {lab_pin.sym} 1180 2700 0 0 {name=l1049 lab=n2}
C {lab_pin.sym} 1220 2730 0 0 {name=l1050 lab=pu3_0}
C {lab_pin.sym} 1220 2700 0 0 {name=l1051 lab=vdd_ring}
C {pfet.sym} 1500 2700 0 0 {name=MPS3_0 spiceprefix=N model=pmos_slvt l=20e-9 nfin=52}
C {lab_pin.sym} 1520 2670 0 0 {name=l1052 lab=pu3_0}
C {lab_pin.sym} 1480 2700 0 0 {name=l1053 lab=t0}
C {lab_pin.sym} 1520 2730 0 0 {name=l1054 lab=vdd_ring}
C {lab_pin.sym} 1520 2700 0 0 {name=l1055 lab=vdd_ring}
C {pfet.sym} 1800 2700 0 0 {name=MPT3_1 spiceprefix=N model=pmos_lvt l=20e-9 nfin=52}
C {lab_pin.sym} 1820 2670 0 0 {name=l1056 lab=n3}
C {lab_pin.sym} 1780 2700 0 0 {name=l1057 lab=n2}
C {lab_pin.sym} 1820 2730 0 0 {name=l1058 lab=pu3_1}
C {lab_pin.sym} 1820 2700 0 0 {name=l1059 lab=vdd_ring}
C {pfet.sym} 2100 2700 0 0 {name=MPS3_1 spiceprefix=N model=pmos_slvt l=20e-9 nfin=104}
C {lab_pin.sym} 2120 2670 0 0 {name=l1060 lab=pu3_1}
C {lab_pin.sym} 2080 2700 0 0 {name=l1061 lab=t1}
C {lab_pin.sym} 2120 2730 0 0 {name=l1062 lab=vdd_ring}
C {lab_pin.sym} 2120 2700 0 0 {name=l1063 lab=vdd_ring}
C {pfet.sym} 0 3000 0 0 {name=MPT3_2 spiceprefix=N model=pmos_lvt l=20e-9 nfin=104}
C {lab_pin.sym} 20 2970 0 0 {name=l1064 lab=n3}
C {lab_pin.sym} -20 3000 0 0 {name=l1065 lab=n2}
C {lab_pin.sym} 20 3030 0 0 {name=l1066 lab=pu3_2}
C {lab_pin.sym} 20 3000 0 0 {name=l1067 lab=vdd_ring}
C {pfet.sym} 300 3000 0 0 {name=MPS3_2 spiceprefix=N model=pmos_slvt l=20e-9 nfin=208}
C {lab_pin.sym} 320 2970 0 0 {name=l1068 lab=pu3_2}
C {lab_pin.sym} 280 3000 0 0 {name=l1069 lab=t2}
C {lab_pin.sym} 320 3030 0 0 {name=l1070 lab=vdd_ring}
C {lab_pin.sym} 320 3000 0 0 {name=l1071 lab=vdd_ring}
