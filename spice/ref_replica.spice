* ref_replica: refbuf and dtc at the bias code on the feedback edge, so that both pfd inputs move alike with vdd
.subckt ref_replica in out vdd vss

* same cells as the reference path
xbuf in sq clk vdd vss refbuf
* code 16 (d4 high): a higher code would let div_clk lead the reference edge, and the
* next code reach the dtc before its latch closes
xdtc sq out vss vss vss vss vdd vss vss vss vdd vss dtc

* wire load of every local net; clk keeps refbuf's third branch, so that refb carries the
* same gate load as on the reference side
Cw_sq sq vss {cwire}
Cw_clk clk vss {cwire}
.ends
