* slicer stand-in: ideal sampler on the rising clock, return-to-zero outputs 35 ps later
.subckt slicer inp inn clk outp outn dacp dacn vdd vss dvt_p=0 dvt_n=0
Rdp dacp vss 1k
Rdn dacn vss 1k
Bc cmp vss V=0.7*u(v(inp)-v(inn)-v(dacn)+v(dacp))
Bcb ncmp vss V=0.7-v(cmp)
Aadc [cmp ncmp clk] [dc dnc dclk] adc
Ainv dclk drst inv
Abuf dclk dclk2 buf
Ap dc dclk2 null drst q1 q1b ff
An dnc dclk2 null drst q2 q2b ff
Adac [q1 q2] [outp outn] dac
.model adc adc_bridge(in_low=0.34 in_high=0.36 rise_delay=1e-12 fall_delay=1e-12)
.model inv d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model buf d_buffer(rise_delay=2e-12 fall_delay=2e-12)
.model ff d_dff(clk_delay=33e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
.model dac dac_bridge(out_low=0 out_high=0.7 t_rise=5e-12 t_fall=5e-12)
.ends slicer
