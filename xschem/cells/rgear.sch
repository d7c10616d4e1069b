v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -400 0 0 {name=p1 lab=gear}
C {iopin.sym} -200 -360 0 0 {name=p2 lab=vc}
C {iopin.sym} -200 -320 0 0 {name=p3 lab=c1top}
C {iopin.sym} -200 -280 0 0 {name=p4 lab=vdd}
C {iopin.sym} -200 -240 0 0 {name=p5 lab=vss}
C {pfet.sym} 0 -400 0 0 {name=P1 model=pmos_lvt l=20e-9 nfin=4 spiceprefix=N}
C {lab_pin.sym} 20 -430 0 0 {name=l1 lab=gear_b}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=gear}
C {lab_pin.sym} 20 -370 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -400 0 0 {name=l4 lab=vdd}
T {4 fins: light load on gear; the pmos half turns off one small gate delay after the nmos half} 60 -410 0 0 0.2 0.2 {}
C {nfet.sym} 0 -300 0 0 {name=N1 model=nmos_lvt l=20e-9 nfin=4 spiceprefix=N}
C {lab_pin.sym} 20 -330 0 0 {name=l5 lab=gear_b}
C {lab_pin.sym} -20 -300 0 0 {name=l6 lab=gear}
C {lab_pin.sym} 20 -270 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 -300 0 0 {name=l8 lab=vss}
T {4 fins, as P1} 60 -310 0 0 0.2 0.2 {}
C {res.sym} 300 -350 0 0 {name=RG value=\{510*rscale\}}
C {lab_pin.sym} 300 -380 0 0 {name=l9 lab=vc}
C {lab_pin.sym} 300 -320 0 0 {name=l10 lab=mid}
T {510 ohm, spread as R1: with the switch's 55 ohm (tt) it leaves 0.53 of R1 in the gear, under R/sqrt(3) for three times the pump current, because the PFD and regulator delays cost more phase at the gear's higher bandwidth} 340 -360 0 0 0.2 0.2 {}
C {nfet.sym} 300 -200 0 0 {name=NSW model=nmos_slvt l=20e-9 nfin=100 spiceprefix=N}
C {lab_pin.sym} 320 -230 0 0 {name=l11 lab=mid}
C {lab_pin.sym} 280 -200 0 0 {name=l12 lab=gear}
C {lab_pin.sym} 320 -170 0 0 {name=l13 lab=c1top}
C {lab_pin.sym} 320 -200 0 0 {name=l14 lab=vss}
T {slvt 100 fins: with PSW about 55 ohm over the window, a tenth of the branch, so R in the gear stays within 0.53 +- 0.01 of R1 over corners; placed on the c1top side, where half its channel charge lands on C1} 360 -210 0 0 0.2 0.2 {}
C {pfet.sym} 300 -100 0 0 {name=PSW model=pmos_slvt l=20e-9 nfin=100 spiceprefix=N}
C {lab_pin.sym} 320 -130 0 0 {name=l15 lab=mid}
C {lab_pin.sym} 280 -100 0 0 {name=l16 lab=gear_b}
C {lab_pin.sym} 320 -70 0 0 {name=l17 lab=c1top}
C {lab_pin.sym} 320 -100 0 0 {name=l18 lab=vdd}
T {slvt 100 fins: same size as NSW, so the two channel charges cancel at turn-off and the resistance stays flat across the window} 360 -110 0 0 0.2 0.2 {}
T {parallel to R1 of lpf while gear is high; ideal R, since the kit has no passive models} -200 -520 0 0 0.2 0.2 {}
