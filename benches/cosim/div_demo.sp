* behav_div clocked by a d_osc at a fixed control voltage
* run from a folder that holds behav_div.vvp (make logic writes it to build/logic)

.param vctl=0.43
vctl vc 0 {vctl}
aring vc ring ring_clock
.model ring_clock d_osc(cntl_array=[0.3 0.4 0.5] freq_array=[4.2e9 5.0e9 5.6e9]
+ duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12)

* delay is the retime_ff clock to output
adiv [ring] [div d0 d1 d2 d3 d4 d5 d6 d7] divider
.model divider d_cosim simulation="ivlng" sim_args=["behav_div.vvp"] delay=15e-12

abridge [div d0 d1 d2 d3 d4 d5 d6 d7] [div_a d0_a d1_a d2_a d3_a d4_a d5_a d6_a d7_a] to_vdd
.model to_vdd dac_bridge(out_low=0 out_high=0.7 out_undef=0.35 t_rise=20e-12 t_fall=20e-12)

.control
set num_threads=1
set numdgt=15
tran 1n 200n
eprint div d0 d1 d2 d3 d4 d5 d6 d7 > div_events.txt
wrdata div_analog.txt v(div_a)
.endc
.end
