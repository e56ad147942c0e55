* slicer
.subckt slicer inp inn clk outp outn dacp dacn vdd vss dvt_p=0 dvt_n=0

* tail and input pair
Ntail tail clk vss vss nmos_lvt nfin=4 $ same width as one input device, keeps the clk pin small
Ninp dacp inp tail vss nmos_lvt nfin=4 delvtrand={dvt_p} $ gm for 20 mV at ss, input cap near 1 fF
Ninn dacn inn tail vss nmos_lvt nfin=4 delvtrand={dvt_n} $ matches the inp device

* cross-coupled latch, latchp low means outp high
Nnlatp latchp latchn dacp vss nmos_lvt nfin=2 $ regeneration gm against about 2 fF per node
Nnlatn latchn latchp dacn vss nmos_lvt nfin=2 $ matches nnlatp
Nplatp latchp latchn vdd vdd pmos_lvt nfin=2 $ restores the winning node in a few ps
Nplatn latchn latchp vdd vdd pmos_lvt nfin=2 $ matches nplatp

* reset to vdd while clk is low
Npresp latchp clk vdd vdd pmos_lvt nfin=1 $ 62 ps to reset, one fin is plenty
Npresn latchn clk vdd vdd pmos_lvt nfin=1 $ matches npresp
Npintp dacp clk vdd vdd pmos_lvt nfin=1 $ clears the integration node so no decision is remembered
Npintn dacn clk vdd vdd pmos_lvt nfin=1 $ matches npintp

* output buffers
Npbufp outp latchp vdd vdd pmos_lvt nfin=2 $ drives the select latch input and wire
Nnbufp outp latchp vss vss nmos_lvt nfin=1 $ weak pull-down lowers the trip point, so the common-mode dip does not glitch outp
Npbufn outn latchn vdd vdd pmos_lvt nfin=2 $ matches npbufp
Nnbufn outn latchn vss vss nmos_lvt nfin=1 $ matches nnbufp

Cw_tail tail vss {wire_ff*cap_scale*1f}
Cw_latchp latchp vss {wire_ff*cap_scale*1f}
Cw_latchn latchn vss {wire_ff*cap_scale*1f}
.ends
