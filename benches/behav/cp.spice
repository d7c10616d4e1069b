* behavioural charge pump: 5 uA x (code + 1) each way, ideal compliance
.subckt cp_behav up upb dn dnb out i0 i1 i2 i3 nbias vdd vss
.func bit(v) {0.5*(1 + tanh((v - vdd/2)/0.01))}
Bcode code vss V = 1 + bit(v(i0)) + 2*bit(v(i1)) + 4*bit(v(i2)) + 8*bit(v(i3))
Gpump vss out cur = '5e-6*v(code)*(0.5*(1+tanh((v(up)-vdd/2)/0.02)) - 0.5*(1+tanh((v(dn)-vdd/2)/0.02)))'
.ends
