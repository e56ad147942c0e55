* demux_1to2 stand-in: q0 the bit at the falling edge, q1 the bit at the rising edge
.subckt demux_1to2 d ckdiv ckdivb q0 q1 vdd vss
Aadc [d ckdiv ckdivb] [dd dck dckb] adc
Af dd dckb null null x xb ff
A0 x dck null null y0 y0b ff
A1 dd dck null null y1 y1b ff
Adac [y0 y1] [q0 q1] dac
.model adc adc_bridge(in_low=0.34 in_high=0.36 rise_delay=1e-12 fall_delay=1e-12)
.model ff d_dff(clk_delay=10e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
.model dac dac_bridge(out_low=0 out_high=0.7 t_rise=5e-12 t_fall=5e-12)
.ends demux_1to2
