* behavioural dtc: a ramp from each rising input edge against a threshold set by the code
* delay = 40 ps + code x 1.25 ps, rising edge only; output falls with the input
.subckt dtc_behav in out d0 d1 d2 d3 d4 d5 d6 d7 vdd vss
.param lsb=1.25e-12 offset=40e-12
Bcode code vss V = (v(d0)>vdd/2) + 2*(v(d1)>vdd/2) + 4*(v(d2)>vdd/2) + 8*(v(d3)>vdd/2)
+ + 16*(v(d4)>vdd/2) + 32*(v(d5)>vdd/2) + 64*(v(d6)>vdd/2) + 128*(v(d7)>vdd/2)
Gramp vss ramp cur = 'v(in) > vdd/2 ? 1e-3 : -10*v(ramp)'
Cramp ramp vss 1p
Bout out vss V = 'vdd/2*(1 + tanh((v(ramp) - 1e9*(offset + lsb*v(code)))/4e-3))'
.ends
