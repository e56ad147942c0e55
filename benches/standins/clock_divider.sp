* clock_divider stand-in: two toggle flip-flops
.subckt clock_divider ck ckb rstb ck4 ck4b ck2 ck2b vdd vss
Aadc [ck rstb] [dck drstb] adc
Ainv drstb drst inv
Af4 q4b dck null drst q4 q4b ff
Af2 q2b q4 null drst q2 q2b ff
Adac [q4 q4b q2 q2b] [ck4 ck4b ck2 ck2b] dac
.model adc adc_bridge(in_low=0.34 in_high=0.36 rise_delay=1e-12 fall_delay=1e-12)
.model inv d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model ff d_dff(clk_delay=10e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
.model dac dac_bridge(out_low=0 out_high=0.7 t_rise=5e-12 t_fall=5e-12)
.ends clock_divider
