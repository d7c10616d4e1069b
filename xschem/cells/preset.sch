v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -400 0 0 {name=p1 lab=en}
C {iopin.sym} -200 -360 0 0 {name=p2 lab=vc}
C {iopin.sym} -200 -320 0 0 {name=p3 lab=c1top}
C {iopin.sym} -200 -280 0 0 {name=p4 lab=vdd}
C {iopin.sym} -200 -240 0 0 {name=p5 lab=vss}
C {pfet.sym} 0 -400 0 0 {name=P1 model=pmos_lvt l=20e-9 nfin=2 spiceprefix=N}
C {lab_pin.sym} 20 -430 0 0 {name=l1 lab=en_1}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 -370 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -400 0 0 {name=l4 lab=vdd}
T {2 fins: light load on en} 60 -410 0 0 0.2 0.2 {}
C {nfet.sym} 0 -300 0 0 {name=N1 model=nmos_lvt l=20e-9 nfin=2 spiceprefix=N}
C {lab_pin.sym} 20 -330 0 0 {name=l5 lab=en_1}
C {lab_pin.sym} -20 -300 0 0 {name=l6 lab=en}
C {lab_pin.sym} 20 -270 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 -300 0 0 {name=l8 lab=vss}
T {2 fins: light load on en} 60 -310 0 0 0.2 0.2 {}
C {pfet.sym} 300 -400 0 0 {name=P2 model=pmos_lvt l=20e-9 nfin=12 spiceprefix=N}
C {lab_pin.sym} 320 -430 0 0 {name=l9 lab=gate_on}
C {lab_pin.sym} 280 -400 0 0 {name=l10 lab=en_1}
C {lab_pin.sym} 320 -370 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 320 -400 0 0 {name=l12 lab=vdd}
T {12 fins: drives the 1760 fins of both pass gates} 360 -410 0 0 0.2 0.2 {}
C {nfet.sym} 300 -300 0 0 {name=N2 model=nmos_lvt l=20e-9 nfin=12 spiceprefix=N}
C {lab_pin.sym} 320 -330 0 0 {name=l13 lab=gate_on}
C {lab_pin.sym} 280 -300 0 0 {name=l14 lab=en_1}
C {lab_pin.sym} 320 -270 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 320 -300 0 0 {name=l16 lab=vss}
T {12 fins: drives the 1760 fins of both pass gates} 360 -310 0 0 0.2 0.2 {}
C {pfet.sym} 600 -400 0 0 {name=P3 model=pmos_lvt l=20e-9 nfin=4 spiceprefix=N}
C {lab_pin.sym} 620 -430 0 0 {name=l17 lab=en_3}
C {lab_pin.sym} 580 -400 0 0 {name=l18 lab=gate_on}
C {lab_pin.sym} 620 -370 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 620 -400 0 0 {name=l20 lab=vdd}
T {4 fins: delay, so the divider opens after the pass gates} 660 -410 0 0 0.2 0.2 {}
C {nfet.sym} 600 -300 0 0 {name=N3 model=nmos_lvt l=20e-9 nfin=4 spiceprefix=N}
C {lab_pin.sym} 620 -330 0 0 {name=l21 lab=en_3}
C {lab_pin.sym} 580 -300 0 0 {name=l22 lab=gate_on}
C {lab_pin.sym} 620 -270 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 620 -300 0 0 {name=l24 lab=vss}
T {4 fins: delay, so the divider opens after the pass gates} 660 -310 0 0 0.2 0.2 {}
C {pfet.sym} 900 -400 0 0 {name=P4 model=pmos_lvt l=20e-9 nfin=24 spiceprefix=N}
C {lab_pin.sym} 920 -430 0 0 {name=l25 lab=supply_on}
C {lab_pin.sym} 880 -400 0 0 {name=l26 lab=en_3}
C {lab_pin.sym} 920 -370 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 920 -400 0 0 {name=l28 lab=vdd}
T {24 fins: drives the divider switch} 960 -410 0 0 0.2 0.2 {}
C {nfet.sym} 900 -300 0 0 {name=N4 model=nmos_lvt l=20e-9 nfin=24 spiceprefix=N}
C {lab_pin.sym} 920 -330 0 0 {name=l29 lab=supply_on}
C {lab_pin.sym} 880 -300 0 0 {name=l30 lab=en_3}
C {lab_pin.sym} 920 -270 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 920 -300 0 0 {name=l32 lab=vss}
T {24 fins: drives the divider switch} 960 -310 0 0 0.2 0.2 {}
C {res.sym} 20 -100 0 0 {name=RTOP value=\{43*rscale\}}
C {lab_pin.sym} 20 -130 0 0 {name=l33 lab=top}
C {lab_pin.sym} 20 -70 0 0 {name=l34 lab=mid}
T {43 ohm from the replica: with RBOT it sets the vdd share; the sink's current through it lowers the level as rscale rises} 60 -110 0 0 0.2 0.2 {}
C {res.sym} 20 0 0 0 {name=RBOT value=\{143*rscale\}}
C {lab_pin.sym} 20 -30 0 0 {name=l35 lab=mid}
C {lab_pin.sym} 20 30 0 0 {name=l36 lab=bottom}
T {143 ohm beside the stack: sets the level with RTOP} 60 -10 0 0 0.2 0.2 {}
C {pfet.sym} 300 -200 0 0 {name=PTOP model=pmos_lvt l=20e-9 nfin=336 spiceprefix=N}
C {lab_pin.sym} 320 -230 0 0 {name=l57 lab=top}
C {lab_pin.sym} 280 -200 0 0 {name=l58 lab=vss}
C {lab_pin.sym} 320 -170 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 320 -200 0 0 {name=l60 lab=vdd}
T {replica of the regulator's pass device at full drive (lvt, gate at vss), whose drop sets the window's top; 336 fins, fitted with the sink over the corners and crossings} 360 -210 0 0 0.2 0.2 {}
C {nfet.sym} 300 -100 0 0 {name=NFL1 model=nmos_slvt l=40e-9 nfin=1330 spiceprefix=N}
C {lab_pin.sym} 320 -130 0 0 {name=l49 lab=mid}
C {lab_pin.sym} 280 -100 0 0 {name=l50 lab=mid}
C {lab_pin.sym} 320 -70 0 0 {name=l51 lab=floor}
C {lab_pin.sym} 320 -100 0 0 {name=l52 lab=vss}
T {slvt diode at 40 nm, the error amplifier's input device, replica of its floor; 20 nm falls too fast with temperature (0.23 of the half-window at ff, 125 C); 1330 fins set the density at which its fall matches the window's} 360 -110 0 0 0.2 0.2 {}
C {nfet.sym} 300 0 0 0 {name=NFL2 model=nmos_slvt l=40e-9 nfin=1330 spiceprefix=N}
C {lab_pin.sym} 320 -30 0 0 {name=l53 lab=floor}
C {lab_pin.sym} 280 0 0 0 {name=l54 lab=floor}
C {lab_pin.sym} 320 30 0 0 {name=l55 lab=bottom}
C {lab_pin.sym} 320 0 0 0 {name=l56 lab=vss}
T {second diode: two gate-source drops give the level and twice the slope} 360 -10 0 0 0.2 0.2 {}
C {nfet.sym} 300 100 0 0 {name=SK model=nmos_lvt l=20e-9 nfin=36 spiceprefix=N}
C {lab_pin.sym} 320 70 0 0 {name=l61 lab=mid}
C {lab_pin.sym} 280 100 0 0 {name=l62 lab=supply_on}
C {lab_pin.sym} 320 130 0 0 {name=l63 lab=bottom}
C {lab_pin.sym} 320 100 0 0 {name=l64 lab=vss}
T {sink set by the device, not by a resistor: its drop in RTOP grows with rscale, as the window falls with the passives; 36 fins, fitted over the corners and crossings} 360 90 0 0 0.2 0.2 {}
C {nfet.sym} 0 100 0 0 {name=SW model=nmos_lvt l=20e-9 nfin=8000 spiceprefix=N}
C {lab_pin.sym} 20 70 0 0 {name=l37 lab=bottom}
C {lab_pin.sym} -20 100 0 0 {name=l38 lab=supply_on}
C {lab_pin.sym} 20 130 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 20 100 0 0 {name=l40 lab=vss}
T {8000 fins: under 1 ohm; its drop under the stack current lifts the preset by a few mV, which 4000 fins left at +0.14 of the half-window at ss, 125 C; open, it leaves mid at vdd} 60 90 0 0 0.2 0.2 {}
C {nfet.sym} 600 0 0 0 {name=GC1 model=nmos_slvt l=20e-9 nfin=1600 spiceprefix=N}
C {lab_pin.sym} 620 -30 0 0 {name=l41 lab=c1top}
C {lab_pin.sym} 580 0 0 0 {name=l42 lab=gate_on}
C {lab_pin.sym} 620 30 0 0 {name=l43 lab=mid}
C {lab_pin.sym} 620 0 0 0 {name=l44 lab=vss}
T {slvt 1600 fins: about 16 ohm at ss; NMOS, since vgs = -vc holds it off far better than a PMOS at vc - vdd} 660 -10 0 0 0.2 0.2 {}
C {nfet.sym} 600 200 0 0 {name=GVC model=nmos_slvt l=20e-9 nfin=160 spiceprefix=N}
C {lab_pin.sym} 620 170 0 0 {name=l45 lab=vc}
C {lab_pin.sym} 580 200 0 0 {name=l46 lab=gate_on}
C {lab_pin.sym} 620 230 0 0 {name=l47 lab=mid}
C {lab_pin.sym} 620 200 0 0 {name=l48 lab=vss}
T {160 fins: C2 only, small for little charge on vc; at most 113 ohm (ss, -40 C) at the raised preset, where 130 fins give 139} 660 190 0 0 0.2 0.2 {}
T {sizes set against the control window measured by cp::window and osc::window at every corner and both temperature ends} -200 -520 0 0 0.2 0.2 {}
