* dsm_cosim clocked by an external 250 MHz div_clk pulse
* run from a folder that holds dsm_cosim.vvp (make logic writes it to build/logic)

vclk clk 0 pulse(0 0.7 1n 2p 2p 1.998n 4n)
aclk [clk] [div] to_bit
.model to_bit adc_bridge(in_low=0.35 in_high=0.35 rise_delay=1e-12 fall_delay=1e-12)

* delay is the flop clock to output of the synthesised modulator
adsm [div] [p0 p1 p2 p3 d0 d1 d2 d3 d4 d5 d6 d7] modulator
.model modulator d_cosim simulation="ivlng" sim_args=["dsm_cosim.vvp"] delay=40e-12

abridge [d0 d1 d2 d3 d4 d5 d6 d7] [d0_a d1_a d2_a d3_a d4_a d5_a d6_a d7_a] to_vdd
.model to_vdd dac_bridge(out_low=0 out_high=0.7 out_undef=0.35 t_rise=20e-12 t_fall=20e-12)

.control
set num_threads=1
set numdgt=15
* adc_bridge sees an edge at the next time point, and ngspice can step over the
* end of a fast pulse edge, so the step is capped at 50 ps
tran 1n 250n 0 50p
eprint div p0 p1 p2 p3 d0 d1 d2 d3 d4 d5 d6 d7 > dsm_events.txt
.endc
.end
