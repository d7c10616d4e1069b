* mmd: multi-modulus divider, ratio 16 + 8*p3 + 4*p2 + 2*p1 + p0, output retimed on clk
*
* The ratio bits are captured by four retime_ff on the rising edge of m1, the
* modulus output of cell 1. Cell 1 asserts m1 one or two input cycles before a
* div_clk edge and at least 14 input cycles after the previous one, and every cell
* reads its captured bit within the first eight input cycles after the div_clk edge.
* A ratio written within 1 ns after div_clk edge k is therefore captured just
* before edge k+1 and sets the length of the cycle from edge k+1 to edge k+2 (two
* cycles of latency). Without the capture flops the cells would read the bits
* inside the window in which the logic may still be changing them.
*
* out is the retimed modulus output of cell 0: it rises one clk cycle after m0,
* on a clk edge, and stays high for one clk cycle.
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
