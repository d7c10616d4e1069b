* behavioural charge pump: 5 uA x (code + 1) each way, ideal compliance
.subckt cp_behav up upb dn dnb out i0 i1 i2 i3 nbias vdd vss
Bcode code vss V = 1 + (v(i0)>vdd/2) + 2*(v(i1)>vdd/2) + 4*(v(i2)>vdd/2) + 8*(v(i3)>vdd/2)
Gpump vss out cur = '5e-6*v(code)*(0.5*(1+tanh((v(up)-vdd/2)/0.02)) - 0.5*(1+tanh((v(dn)-vdd/2)/0.02)))'
.ends
