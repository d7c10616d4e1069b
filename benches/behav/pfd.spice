* behavioural tri-state pfd: two flops with a 30 ps reset delay
.subckt pfd_behav ref div en up upb dn dnb vdd vss
ain [ref div en] [ref_d div_d en_d] pfd_adc
aup one ref_d NULL rst up_d NULL pfd_ff
adn one div_d NULL rst dn_d NULL pfd_ff
aand [up_d dn_d] both pfd_and
anen en_d en_n pfd_inv
aor [both en_n] rst pfd_or
aone one pfd_one
aout [up_d up_d dn_d dn_d] [up upb_n dn dnb_n] pfd_dac
Bupb upb vss V = 'vdd - v(upb_n)'
Bdnb dnb vss V = 'vdd - v(dnb_n)'
.model pfd_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-15 fall_delay=1e-15)
.model pfd_ff d_dff(clk_delay=10e-12 reset_delay=10e-12 rise_delay=1e-15 fall_delay=1e-15)
.model pfd_and d_and(rise_delay=30e-12 fall_delay=30e-12)
.model pfd_or d_or(rise_delay=1e-15 fall_delay=1e-15)
.model pfd_inv d_inverter(rise_delay=1e-15 fall_delay=1e-15)
.model pfd_one d_pullup
.model pfd_dac dac_bridge(out_low=0 out_high={vdd} t_rise=10e-12 t_fall=10e-12)
.ends
