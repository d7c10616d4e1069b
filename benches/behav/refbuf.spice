* behavioural reference buffer: threshold at vdd/2, 12 ps delay, 15 ps edges
.subckt refbuf_behav ref_in ref_sq clk_ref vdd vss
Rin ref_in vss 100k
aref [ref_in] [ref_dig] refbuf_adc
abuf ref_dig ref_del refbuf_delay
aout [ref_del ref_del] [ref_sq clk_ref] refbuf_dac
.model refbuf_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-15 fall_delay=1e-15)
.model refbuf_delay d_buffer(rise_delay=12e-12 fall_delay=12e-12)
.model refbuf_dac dac_bridge(out_low=0 out_high={vdd} t_rise=15e-12 t_fall=15e-12)
.ends
