* behavioural regulator: vdd_ring follows vc through a 100 MHz pole, 5 ohm output
.subckt vreg_behav vc vdd_ring nbias vdd vss
Ebuf target vss vc vss 1
Rpole target vr_int 1.6k
Cpole vr_int vss 1p
Eout drive vss vr_int vss 1
Rout drive vdd_ring 5
.ends
