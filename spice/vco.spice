* vco: regulator, ring and restoring buffers

.subckt vco vc en b0 b1 b2 b3 t0 t1 t2 nbias clk_div clk_out vdd_ring vdd vss
xreg vc vdd_ring nbias vdd vss vreg
xring en ring1 ring2 ring3 b0 b1 b2 b3 t0 t1 t2 vdd_ring vdd vss ring

* equal load on every ring node: the third buffer drives nothing
xdiv ring1 clk_div vdd vss clkrestore
xout ring2 clk_out vdd vss clkrestore
xdummy ring3 dummy vdd vss clkrestore

Cw_ring1 ring1 vss {cwire}
Cw_ring2 ring2 vss {cwire}
Cw_ring3 ring3 vss {cwire}
Cw_dummy dummy vss {cwire}
.ends
