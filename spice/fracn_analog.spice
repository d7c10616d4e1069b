* fracn_analog: the analog macro of the synthesizer

.subckt fracn_analog ref_in clk_out clk_ref div_clk early
+ band0 band1 band2 band3 trim0 trim1 trim2 icp0 icp1 icp2 icp3
+ skew0 skew1 skew2 skew3 skew4 preset_en cp_en ring_en gear
+ ratio0 ratio1 ratio2 ratio3
+ dtc_code0 dtc_code1 dtc_code2 dtc_code3 dtc_code4 dtc_code5 dtc_code6 dtc_code7
+ vdd vss

* reference path and phase detection
xrefbuf ref_in ref_sq clk_ref vdd vss refbuf
xdtc ref_sq ref_d dtc_code0 dtc_code1 dtc_code2 dtc_code3 dtc_code4 dtc_code5 dtc_code6
+ dtc_code7 vdd vss dtc
xpfd ref_d div_clk cp_en up upb dn dnb vdd vss pfd
xsense ref_d div_clk early skew0 skew1 skew2 skew3 skew4 vdd vss sense_ff

* pump, filter, preset and bias
xcp up upb dn dnb vc icp0 icp1 icp2 icp3 nbias vdd vss cp
xlpf vc c1top vss lpf
xrgear gear vc c1top vdd vss rgear
xpreset preset_en vc c1top vdd vss preset
xbias nbias vdd vss cgm_bias

* oscillator, divider and output
xvco vc ring_en band0 band1 band2 band3 trim0 trim1 trim2 nbias clk_div ring_out vdd_ring
+ vdd vss vco
xmmd clk_div ratio0 ratio1 ratio2 ratio3 div_clk vdd vss mmd
xout ring_out clk_out vdd vss outbuf

* wire load of every local net
Cw_ref_sq ref_sq vss {cwire}
Cw_ref_d ref_d vss {cwire}
Cw_up up vss {cwire}
Cw_upb upb vss {cwire}
Cw_dn dn vss {cwire}
Cw_dnb dnb vss {cwire}
Cw_vc vc vss {cwire}
Cw_c1top c1top vss {cwire}
Cw_nbias nbias vss {cwire}
Cw_vdd_ring vdd_ring vss {cwire}
Cw_clk_div clk_div vss {cwire}
Cw_ring_out ring_out vss {cwire}
.ends
