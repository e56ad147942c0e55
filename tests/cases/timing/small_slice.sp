* small slice for the timing bench's netlist tests
.subckt rx_slice padp padn ckp ckn iref rstb cal_short
+ cpe_p0 cpe_n0 d0 ck2 vdd vss
+ dvt_pe_p=0 dvt_pe_n=0

* front end
Xterm padp padn tp tn cal_short vdd vss rx_term
Xbias iref vbn1 vbn2 vbdac vdd vss bias_gen
Xctle1 tp tn c1p c1n vbn1 vdd vss ctle_stage1
Xctle2 c1p c1n sp sn vbn2 vdd vss ctle_stage2
Xclk ckp ckn ck ckb vdd vss clock_buffer
Xspe sp sn ck pe_p pe_n ipe_p ipe_n vdd vss slicer dvt_p={dvt_pe_p} dvt_n={dvt_pe_n}
Xdpe cpe_p0 cpe_n0 vbdac ipe_p ipe_n vdd vss offset_dac
Xrt_e pe_p ck ckb re vdd vss retimer
Xdm_e re ck2 ck2b d0 dx vdd vss demux_1to2

Cw_padp padp vss {wire_ff*cap_scale*1f}
Cw_tp tp vss {wire_ff*cap_scale*1f}
Cw_c1p c1p vss {wire_ff*cap_scale*1f}
Cw_sp sp vss {wire_ff*cap_scale*1f}
Cw_re re vss {wire_ff*cap_scale*1f}
.ends rx_slice
