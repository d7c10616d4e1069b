* fracn_cosim with 250 MHz clk_ref and div_clk pulses, div_clk 300 ps behind
* run from a folder that holds fracn_cosim.so (tclsh scripts/logic.tcl sim=verilator top=fracn_cosim)

vref ref 0 pulse(0 0.7 1n 2p 2p 1.998n 4n)
vdiv div 0 pulse(0 0.7 1.3n 2p 2p 1.998n 4n)
aclk [ref div] [clk_ref div_clk] to_bit
.model to_bit adc_bridge(in_low=0.35 in_high=0.35 rise_delay=1e-12 fall_delay=1e-12)
aearly early logic_zero
.model logic_zero d_pulldown

* delay is the flop clock to output of the synthesised logic
alogic [clk_ref div_clk early] [ge b0 b1 b2 b3 t0 t1 t2 i0 i1 i2 i3 s0 s1 s2 s3 s4 pe ce re
+ p0 p1 p2 p3 d0 d1 d2 d3 d4 d5 d6 d7] logic_model
.model logic_model d_cosim(simulation="./fracn_cosim.so" delay=40e-12)

.control
set num_threads=1
set numdgt=15
* adc_bridge sees an edge at the next time point, so the step is capped at 50 ps
tran 1n 242n 0 50p
eprint div_clk b0 b1 b2 b3 t0 t1 t2 i0 i1 i2 i3 s0 s1 s2 s3 s4 pe ce re p0 p1 p2 p3 d0 d1 d2 d3 d4 d5 d6 d7 ge > fracn_events.txt
.endc
.end
