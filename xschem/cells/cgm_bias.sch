v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} -400 0 0 0 {name=p1 lab=nbias}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vdd}
C {iopin.sym} -400 80 0 0 {name=p3 lab=vss}
C {pfet.sym} 0 0 0 0 {name=MP1 spiceprefix=N model=pmos_lvt l=40e-9 nfin=2}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=nbias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=pg}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {mirror of MP2, feeds the nbias diode} 30 45 0 0 0.15 0.15 {}
C {pfet.sym} 300 0 0 0 {name=MP2 spiceprefix=N model=pmos_lvt l=40e-9 nfin=2}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=pg}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=pg}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vdd}
T {pmos diode, twice l for flicker} 330 45 0 0 0.15 0.15 {}
C {nfet.sym} 600 0 0 0 {name=MN1_0 spiceprefix=N model=nmos_lvt l=40e-9 nfin=1}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=nbias}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=nbias}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vss}
T {nbias diode, two unit mirror devices} 630 45 0 0 0.15 0.15 {}
C {nfet.sym} 900 0 0 0 {name=MN1_1 spiceprefix=N model=nmos_lvt l=40e-9 nfin=1}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=nbias}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=nbias}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=vss}
C {nfet.sym} 1200 0 0 0 {name=MN2_0 spiceprefix=N model=nmos_lvt l=40e-9 nfin=1}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=pg}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=nbias}
C {lab_pin.sym} 1220 30 0 0 {name=l19 lab=nr}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=vss}
T {eight units against two: K = 4 sets dVgs} 1230 45 0 0 0.15 0.15 {}
C {nfet.sym} 1500 0 0 0 {name=MN2_1 spiceprefix=N model=nmos_lvt l=40e-9 nfin=1}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 lab=pg}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=nbias}
C {lab_pin.sym} 1520 30 0 0 {name=l23 lab=nr}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=vss}
C {nfet.sym} 1800 0 0 0 {name=MN2_2 spiceprefix=N model=nmos_lvt l=40e-9 nfin=1}
C {lab_pin.sym} 1820 -30 0 0 {name=l25 lab=pg}
C {lab_pin.sym} 1780 0 0 0 {name=l26 lab=nbias}
C {lab_pin.sym} 1820 30 0 0 {name=l27 lab=nr}
C {lab_pin.sym} 1820 0 0 0 {name=l28 lab=vss}
C {nfet.sym} 2100 0 0 0 {name=MN2_3 spiceprefix=N model=nmos_lvt l=40e-9 nfin=1}
C {lab_pin.sym} 2120 -30 0 0 {name=l29 lab=pg}
C {lab_pin.sym} 2080 0 0 0 {name=l30 lab=nbias}
C {lab_pin.sym} 2120 30 0 0 {name=l31 lab=nr}
C {lab_pin.sym} 2120 0 0 0 {name=l32 lab=vss}
C {nfet.sym} 0 300 0 0 {name=MN2_4 spiceprefix=N model=nmos_lvt l=40e-9 nfin=1}
C {lab_pin.sym} 20 270 0 0 {name=l33 lab=pg}
C {lab_pin.sym} -20 300 0 0 {name=l34 lab=nbias}
C {lab_pin.sym} 20 330 0 0 {name=l35 lab=nr}
C {lab_pin.sym} 20 300 0 0 {name=l36 lab=vss}
C {nfet.sym} 300 300 0 0 {name=MN2_5 spiceprefix=N model=nmos_lvt l=40e-9 nfin=1}
C {lab_pin.sym} 320 270 0 0 {name=l37 lab=pg}
C {lab_pin.sym} 280 300 0 0 {name=l38 lab=nbias}
C {lab_pin.sym} 320 330 0 0 {name=l39 lab=nr}
C {lab_pin.sym} 320 300 0 0 {name=l40 lab=vss}
C {nfet.sym} 600 300 0 0 {name=MN2_6 spiceprefix=N model=nmos_lvt l=40e-9 nfin=1}
C {lab_pin.sym} 620 270 0 0 {name=l41 lab=pg}
C {lab_pin.sym} 580 300 0 0 {name=l42 lab=nbias}
C {lab_pin.sym} 620 330 0 0 {name=l43 lab=nr}
C {lab_pin.sym} 620 300 0 0 {name=l44 lab=vss}
C {nfet.sym} 900 300 0 0 {name=MN2_7 spiceprefix=N model=nmos_lvt l=40e-9 nfin=1}
C {lab_pin.sym} 920 270 0 0 {name=l45 lab=pg}
C {lab_pin.sym} 880 300 0 0 {name=l46 lab=nbias}
C {lab_pin.sym} 920 330 0 0 {name=l47 lab=nr}
C {lab_pin.sym} 920 300 0 0 {name=l48 lab=vss}
C {res.sym} 1200 300 0 0 {name=R1 value=\{7000*rscale\} footprint=1206 device=resistor m=1}
C {lab_pin.sym} 1200 270 0 0 {name=l49 lab=nr}
C {lab_pin.sym} 1200 330 0 0 {name=l50 lab=vss}
T {dVgs over R sets the current} 1230 345 0 0 0.15 0.15 {}
C {pfet.sym} 1500 300 0 0 {name=MS1 spiceprefix=N model=pmos_lvt l=40e-9 nfin=1}
C {lab_pin.sym} 1520 270 0 0 {name=l51 lab=st}
C {lab_pin.sym} 1480 300 0 0 {name=l52 lab=nbias}
C {lab_pin.sym} 1520 330 0 0 {name=l53 lab=sa}
C {lab_pin.sym} 1520 300 0 0 {name=l54 lab=vdd}
T {weak start-up pull-up, a stack of two} 1530 345 0 0 0.15 0.15 {}
C {pfet.sym} 1800 300 0 0 {name=MS2 spiceprefix=N model=pmos_lvt l=40e-9 nfin=1}
C {lab_pin.sym} 1820 270 0 0 {name=l55 lab=sa}
C {lab_pin.sym} 1780 300 0 0 {name=l56 lab=nbias}
C {lab_pin.sym} 1820 330 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 1820 300 0 0 {name=l58 lab=vdd}
C {nfet.sym} 2100 300 0 0 {name=MS3 spiceprefix=N model=nmos_lvt l=40e-9 nfin=1}
C {lab_pin.sym} 2120 270 0 0 {name=l59 lab=st}
C {lab_pin.sym} 2080 300 0 0 {name=l60 lab=nbias}
C {lab_pin.sym} 2120 330 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 2120 300 0 0 {name=l62 lab=vss}
T {unit device, beats MS1 once current flows} 2130 345 0 0 0.15 0.15 {}
C {nfet.sym} 0 600 0 0 {name=MS4 spiceprefix=N model=nmos_lvt l=20e-9 nfin=1}
C {lab_pin.sym} 20 570 0 0 {name=l63 lab=pg}
C {lab_pin.sym} -20 600 0 0 {name=l64 lab=st}
C {lab_pin.sym} 20 630 0 0 {name=l65 lab=nbias}
C {lab_pin.sym} 20 600 0 0 {name=l66 lab=vss}
T {start-up kick, off once nbias is up} 30 645 0 0 0.15 0.15 {}
T {Unit mirror of nbias: nmos_lvt, l = 40e-9, nfin = 1. It carries 5.4 uA at tt} -400 -200 0 0 0.25 0.25 {}
T {(4.9 uA ss, 5.8 uA ff) with its drain at 0.35 V. cp and vreg repeat this device.} -400 -240 0 0 0.25 0.25 {}
