* select_latch stand-in: set-reset latch enabled while clk is high
.subckt select_latch pp pn mp mn sel selb clk qp qn vdd vss
Aadc [pp pn mp mn sel selb clk] [dpp dpn dmp dmn dsel dselb dclk] adc
Asp [dsel dpp] s1 and
Asm [dselb dmp] s2 and
Arp [dsel dpn] r1 and
Arm [dselb dmn] r2 and
Aso [s1 s2] dset or
Aro [r1 r2] dres or
Al dset dres dclk null null q qb latch
Adac [q qb] [qp qn] dac
.model adc adc_bridge(in_low=0.34 in_high=0.36 rise_delay=1e-12 fall_delay=1e-12)
.model and d_and(rise_delay=2e-12 fall_delay=2e-12)
.model or d_or(rise_delay=2e-12 fall_delay=2e-12)
.model latch d_srlatch(sr_delay=5e-12 enable_delay=5e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
.model dac dac_bridge(out_low=0 out_high=0.7 t_rise=5e-12 t_fall=5e-12)
.ends select_latch
