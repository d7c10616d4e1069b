* behavioural early/late flop: samples div at the ref edge
.subckt sense_ff_behav ref div early s0 s1 s2 s3 s4 vdd vss
ain [ref div] [ref_d div_d] sense_adc
aff div_d ref_d NULL NULL q NULL sense_ff_d
aout [q] [early] sense_dac
.model sense_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-15 fall_delay=1e-15)
.model sense_ff_d d_dff(clk_delay=15e-12 rise_delay=1e-15 fall_delay=1e-15)
.model sense_dac dac_bridge(out_low=0 out_high={vdd} t_rise=15e-12 t_fall=15e-12)
.ends
