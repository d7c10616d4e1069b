* mmd: multi-modulus divider of four tspc23 cells, output retimed on clk
.subckt mmd clk p0 p1 p2 p3 out vdd vss

* ratio capture
Xcap0 m1 p0 q0 vdd vss retime_ff
Xcap1 m1 p1 q1 vdd vss retime_ff
Xcap2 m1 p2 q2 vdd vss retime_ff
Xcap3 m1 p3 q3 vdd vss retime_ff

* modulus chain, last modin tied high
Xcell0 clk q0 m1 m0 o0 vdd vss tspc23
Xcell1 o0 q1 m2 m1 o1 vdd vss tspc23
Xcell2 o1 q2 m3 m2 o2 vdd vss tspc23
Xcell3 o2 q3 vdd m3 o3 vdd vss tspc23

* retime onto the input clock
Xretime clk m0 out vdd vss retime_ff

* wire load of every local net
Cw_q0 q0 vss {cwire}
Cw_q1 q1 vss {cwire}
Cw_q2 q2 vss {cwire}
Cw_q3 q3 vss {cwire}
Cw_m0 m0 vss {cwire}
Cw_m1 m1 vss {cwire}
Cw_m2 m2 vss {cwire}
Cw_m3 m3 vss {cwire}
Cw_o0 o0 vss {cwire}
Cw_o1 o1 vss {cwire}
Cw_o2 o2 vss {cwire}
Cw_o3 o3 vss {cwire}
.ends
