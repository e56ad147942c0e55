* slicer
.subckt slicer inp inn clk outp outn dacp dacn vdd vss dvt_p=0 dvt_n=0

* tail and input pair
Ntail tail clk vss vss nmos_slvt nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07 $ 6 fins start the integration quickly at ss 105 C
Ninp dacp inp tail vss nmos_slvt nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07 delvtrand={dvt_p} $ slvt for overdrive at 0.5 V common mode, 4 fins keep the pair current well above the DAC full scale
Ninn dacn inn tail vss nmos_slvt nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07 delvtrand={dvt_n} $ matches ninp

* cross-coupled latch, latchp low means outp high
Nnlatp latchp latchn dacp vss nmos_slvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ a wider latch loads its own nodes as much as it speeds them
Nnlatn latchn latchp dacn vss nmos_slvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ matches nnlatp
Nplatp latchp latchn vdd vdd pmos_slvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ restores the winning node in a few ps
Nplatn latchn latchp vdd vdd pmos_slvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ matches nplatp

* reset to vdd while clk is low
Npresp latchp clk vdd vdd pmos_slvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ 62 ps to reset, one fin is plenty
Npresn latchn clk vdd vdd pmos_slvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ matches npresp
Npintp dacp clk vdd vdd pmos_slvt nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07 $ DAC current drops the node below vdd in reset, and 8 fins keep the DAC near linear
Npintn dacn clk vdd vdd pmos_slvt nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07 $ matches npintp

* output buffers
Npbufp outp latchp vdd vdd pmos_slvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ fast rising edge into the select latch and wire
Nnbufp outp latchp vss vss nmos_slvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ only has to reset the output within the low half period
Npbufn outn latchn vdd vdd pmos_slvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ matches npbufp
Nnbufn outn latchn vss vss nmos_slvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ matches nnbufp

Cw_tail tail vss {wire_ff*cap_scale*1f}
Cw_latchp latchp vss {wire_ff*cap_scale*1f}
Cw_latchn latchn vss {wire_ff*cap_scale*1f}
.ends
