* small slice for trimming
.subckt rx_slice inp inn clk rstb code0 q vdd vss
+ dvt=0
Xfront inp inn a b vdd vss amp
Xlatch a b clk c vdd vss slicer dvt_p={dvt}
Xdac code0 a vdd vss offset_dac
Xback c clk rstb q vdd vss demux
Cw_a a vss {wire_ff*1f}
Cw_c c vss {wire_ff*1f}
Cw_q q vss {wire_ff*1f}
Rlink a c 1k
.ends
