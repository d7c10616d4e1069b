* behavioural dtc: a ramp from each rising input edge against a threshold set by the code
* delay = 40 ps + code x 1.25 ps, rising edge only; output falls with the input.
* every function is smooth, since a switched one stalls ngspice on a transistor driver
.subckt dtc_behav in out d0 d1 d2 d3 d4 d5 d6 d7 vdd vss
.param lsb=1.25e-12 offset=40e-12
.func bit(v) {0.5*(1 + tanh((v - vdd/2)/0.01))}
Bcode code vss V = bit(v(d0)) + 2*bit(v(d1)) + 4*bit(v(d2)) + 8*bit(v(d3))
+ + 16*bit(v(d4)) + 32*bit(v(d5)) + 64*bit(v(d6)) + 128*bit(v(d7))
Gramp vss ramp cur = 'bit(v(in))*0.5e-3*(1 - tanh((v(ramp) - 1)/0.05)) - (1 - bit(v(in)))*2e-3*tanh(v(ramp)/0.02)'
Cramp ramp vss 1p
Rramp ramp vss 1meg
* the code is held while the input is high, as the switched loads are once the edge
* has passed them; a live comparator would fall back when the code rises after its edge
Ghold vss held cur = '(1 - bit(v(in)))*1e-2*(v(code) - v(held))'
Chold held vss 1p
Rhold held vss 1g
Bout out vss V = 'vdd/2*(1 + tanh((v(ramp) - 1e9*(offset + lsb*v(held)))/4e-3))'
.ends
