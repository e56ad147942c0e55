Moori front end: termination and CTLE into five slicer inputs

.param vcm=0.45 calon=0

* supply, reference and controls
Vdd vdd 0 {vdd}
Iref vdd iref 20u
Vcal cal_short 0 {calon*vdd}

* transmitter, 0.5 Vppd open circuit behind 50 ohm and its own pads
* The control section loads the PWL points of the static and PRBS7 runs.
Vtxcm txcm 0 {vcm}
Vtxp txsp txcm pwl(0 0 1 0) ac 0.25
Vtxn txsn txcm pwl(0 0 1 0) ac 0.25 180
Rtxp txsp padp 50
Rtxn txsn padn 50
Ctxp padp 0 150f
Ctxn padn 0 150f

* bench clocks, held low so every slicer rests in reset
Vckp ckps 0 0
Vckn ckns 0 0
Rckp ckps ckp 50
Rckn ckns ckn 50

* front end as wired in rx_slice
Xterm padp padn tp tn cal_short vdd 0 rx_term
Xbias iref vbn1 vbn2 vbdac vdd 0 bias_gen
Xctle1 tp tn c1p c1n vbn1 vdd 0 ctle_stage1
Xctle2 c1p c1n sp sn vbn2 vdd 0 ctle_stage2
Xclk ckp ckn ck ckb vdd 0 clock_buffer
Xclke ckp ckn cke ckeb vdd 0 clock_buffer

* slicers
* The DACs are left out. They hang on the slicers' integration nodes, which the reset holds, and
* took four fifths of the transients' CPU while moving the gain, noise and bias figures at tt by
* less than 1e-5 of themselves.
Xspe sp sn ck pe_p pe_n ipe_p ipe_n vdd 0 slicer
Xsme sp sn ck me_p me_n ime_p ime_n vdd 0 slicer
Xspo sp sn ckb po_p po_n ipo_p ipo_n vdd 0 slicer
Xsmo sp sn ckb mo_p mo_n imo_p imo_n vdd 0 slicer
Xsed sp sn cke ed_p ed_n ied_p ied_n vdd 0 slicer

* wire on the nets between blocks
Cw_padp padp 0 {wire_ff*cap_scale*1f}
Cw_padn padn 0 {wire_ff*cap_scale*1f}
Cw_cal cal_short 0 {wire_ff*cap_scale*1f}
Cw_tp tp 0 {wire_ff*cap_scale*1f}
Cw_tn tn 0 {wire_ff*cap_scale*1f}
Cw_iref iref 0 {wire_ff*cap_scale*1f}
Cw_vbn1 vbn1 0 {wire_ff*cap_scale*1f}
Cw_vbn2 vbn2 0 {wire_ff*cap_scale*1f}
Cw_vbdac vbdac 0 {wire_ff*cap_scale*1f}
Cw_c1p c1p 0 {wire_ff*cap_scale*1f}
Cw_c1n c1n 0 {wire_ff*cap_scale*1f}
Cw_sp sp 0 {wire_ff*cap_scale*1f}
Cw_sn sn 0 {wire_ff*cap_scale*1f}
Cw_ckp ckp 0 {wire_ff*cap_scale*1f}
Cw_ckn ckn 0 {wire_ff*cap_scale*1f}
Cw_ck ck 0 {wire_ff*cap_scale*1f}
Cw_ckb ckb 0 {wire_ff*cap_scale*1f}
Cw_cke cke 0 {wire_ff*cap_scale*1f}
Cw_ckeb ckeb 0 {wire_ff*cap_scale*1f}
Cw_pe_p pe_p 0 {wire_ff*cap_scale*1f}
Cw_pe_n pe_n 0 {wire_ff*cap_scale*1f}
Cw_me_p me_p 0 {wire_ff*cap_scale*1f}
Cw_me_n me_n 0 {wire_ff*cap_scale*1f}
Cw_po_p po_p 0 {wire_ff*cap_scale*1f}
Cw_po_n po_n 0 {wire_ff*cap_scale*1f}
Cw_mo_p mo_p 0 {wire_ff*cap_scale*1f}
Cw_mo_n mo_n 0 {wire_ff*cap_scale*1f}
Cw_ed_p ed_p 0 {wire_ff*cap_scale*1f}
Cw_ed_n ed_n 0 {wire_ff*cap_scale*1f}
Cw_ipe_p ipe_p 0 {wire_ff*cap_scale*1f}
Cw_ipe_n ipe_n 0 {wire_ff*cap_scale*1f}
Cw_ime_p ime_p 0 {wire_ff*cap_scale*1f}
Cw_ime_n ime_n 0 {wire_ff*cap_scale*1f}
Cw_ipo_p ipo_p 0 {wire_ff*cap_scale*1f}
Cw_ipo_n ipo_n 0 {wire_ff*cap_scale*1f}
Cw_imo_p imo_p 0 {wire_ff*cap_scale*1f}
Cw_imo_n imo_n 0 {wire_ff*cap_scale*1f}
Cw_ied_p ied_p 0 {wire_ff*cap_scale*1f}
Cw_ied_n ied_n 0 {wire_ff*cap_scale*1f}

* ngspice refuses .noise under KLU, so the deck asks for Sparse.
.options sparse

.control

* operating point
op
let slicer_cm_v = (v(sp) + v(sn))/2
let stage1_cm_v = (v(c1p) + v(c1n))/2
let stage1_load_drop_mv = 1e3*(v(vdd) - stage1_cm_v)
let stage2_load_drop_mv = 1e3*(v(vdd) - slicer_cm_v)
let stage1_current_ua = 1e6*(@n.xctle1.ntailp[ids] + @n.xctle1.ntailn[ids])
let stage2_current_ua = 1e6*(@n.xctle2.ntailp[ids] + @n.xctle2.ntailn[ids])
let stage1_vstar_mv = 2e3*@n.xctle1.ninp[ids]/@n.xctle1.ninp[gm]
let stage2_vstar_mv = 2e3*@n.xctle2.ninp[ids]/@n.xctle2.ninp[gm]
print slicer_cm_v stage1_cm_v stage1_load_drop_mv stage2_load_drop_mv
print stage1_current_ua stage2_current_ua stage1_vstar_mv stage2_vstar_mv

* headroom, the worse device of each pair and tail
* vdssat is the model's own saturation voltage, read from the OSDI device.
let vds_a = v(c1n) - v(xctle1.sp)
let vds_b = v(c1p) - v(xctle1.sn)
let sat_a = @n.xctle1.ninp[vdssat]
let sat_b = @n.xctle1.ninn[vdssat]
compose vds values $&vds_a $&vds_b
compose sat values $&sat_a $&sat_b
let stage1_pair_vds_mv = 1e3*vecmin(vds)
let stage1_pair_vdsat_mv = 1e3*vecmax(sat)
let stage1_pair_vds_minus_vdsat_mv = 1e3*vecmin(vds - sat)
print stage1_pair_vds_mv stage1_pair_vdsat_mv stage1_pair_vds_minus_vdsat_mv

let vds_a = v(xctle1.sp)
let vds_b = v(xctle1.sn)
let sat_a = @n.xctle1.ntailp[vdssat]
let sat_b = @n.xctle1.ntailn[vdssat]
compose vds values $&vds_a $&vds_b
compose sat values $&sat_a $&sat_b
let stage1_tail_vds_mv = 1e3*vecmin(vds)
let stage1_tail_vdsat_mv = 1e3*vecmax(sat)
let stage1_tail_vds_minus_vdsat_mv = 1e3*vecmin(vds - sat)
print stage1_tail_vds_mv stage1_tail_vdsat_mv stage1_tail_vds_minus_vdsat_mv

let vds_a = v(sn) - v(xctle2.sp)
let vds_b = v(sp) - v(xctle2.sn)
let sat_a = @n.xctle2.ninp[vdssat]
let sat_b = @n.xctle2.ninn[vdssat]
compose vds values $&vds_a $&vds_b
compose sat values $&sat_a $&sat_b
let stage2_pair_vds_mv = 1e3*vecmin(vds)
let stage2_pair_vdsat_mv = 1e3*vecmax(sat)
let stage2_pair_vds_minus_vdsat_mv = 1e3*vecmin(vds - sat)
print stage2_pair_vds_mv stage2_pair_vdsat_mv stage2_pair_vds_minus_vdsat_mv

let vds_a = v(xctle2.sp)
let vds_b = v(xctle2.sn)
let sat_a = @n.xctle2.ntailp[vdssat]
let sat_b = @n.xctle2.ntailn[vdssat]
compose vds values $&vds_a $&vds_b
compose sat values $&sat_a $&sat_b
let stage2_tail_vds_mv = 1e3*vecmin(vds)
let stage2_tail_vdsat_mv = 1e3*vecmax(sat)
let stage2_tail_vds_minus_vdsat_mv = 1e3*vecmin(vds - sat)
print stage2_tail_vds_mv stage2_tail_vdsat_mv stage2_tail_vds_minus_vdsat_mv

* series switch on-resistance, the worse side
let series_p = 1/(@n.xterm.nseriesnp[gds] + @n.xterm.nseriespp[gds])
let series_n = 1/(@n.xterm.nseriesnn[gds] + @n.xterm.nseriespn[gds])
compose series values $&series_p $&series_n
let series_switch_ohm = vecmax(series)
print series_switch_ohm

* gain, pad differential to slicer input
ac dec 200 1meg 100g
let pad = mag(v(padp) - v(padn))
let gain = mag(v(sp) - v(sn))/pad
let gain1 = mag(v(c1p) - v(c1n))/pad
let gain2 = mag(v(sp) - v(sn))/mag(v(c1p) - v(c1n))
let hz = real(frequency)
let dc_gain = gain[0]
let stage1_dc_gain = gain1[0]
let stage2_dc_gain = gain2[0]
let peak_gain = vecmax(gain)
let stage1_peak_gain = vecmax(gain1)
let stage2_peak_gain = vecmax(gain2)
* The peak frequencies are left unset until found, so a miss voids the run instead of printing 0.
let k = 0
while k < length(hz)
  if gain[k] = peak_gain
    let peak_ghz = hz[k]/1e9
  end
  if gain1[k] = stage1_peak_gain
    let stage1_peak_ghz = hz[k]/1e9
  end
  if gain2[k] = stage2_peak_gain
    let stage2_peak_ghz = hz[k]/1e9
  end
  let k = k + 1
end
print dc_gain peak_gain peak_ghz
print stage1_dc_gain stage1_peak_gain stage1_peak_ghz
print stage2_dc_gain stage2_peak_gain stage2_peak_ghz
let open_pad = pad[0]
set open_pad = "$&open_pad"

* noise at the slicer input, 10 MHz to 100 GHz
noise v(sp,sn) vtxp dec 50 10meg 100g
setplot noise2
let noise_mv = 1e3*onoise_total
print noise_mv

* PRBS7 transmitter points, lead bits first so the measured window is one whole period
* They live in the const plot, because a reset clears the sources' altered points.
setplot const
let ui = 62.5e-12
let edge = 20e-12
let lead = 32
let count = lead + 127
let bits = vector(count)
let k = 0
while k < count
  if k < 7
    let bits[k] = 1
  else
    let bits[k] = abs(bits[k - 7] - bits[k - 6])
  end
  let k = k + 1
end
let prbs_p = vector(4*count - 2)
let prbs_p[1] = 0.25*bits[0] - 0.125
let k = 1
while k < count
  let prbs_p[4*k - 2] = k*ui
  let prbs_p[4*k - 1] = 0.25*bits[k - 1] - 0.125
  let prbs_p[4*k] = k*ui + edge
  let prbs_p[4*k + 1] = 0.25*bits[k] - 0.125
  let k = k + 1
end
let prbs_n = -prbs_p
let k = 0
while k < 2*count - 1
  let prbs_n[2*k] = prbs_p[2*k]
  let k = k + 1
end
let window_start = lead*ui
let window_stop = count*ui

* static logic 0
let zero_p = vector(4)
let zero_p[1] = -0.125
let zero_p[2] = 1
let zero_p[3] = -0.125
let zero_n = -zero_p
let zero_n[2] = 1

* PRBS7 with the calibration short open, for the leak reference
* 20 ps steps read the rms within 0.5 % of 1 ps steps at a sixth of the CPU.
alter @vtxp[pwl] = const.prbs_p
alter @vtxn[pwl] = const.prbs_n
tran 20p $&const.window_stop
let slicer_in = v(sp) - v(sn)
meas tran open_rms rms slicer_in from=$&const.window_start to=$&const.window_stop
let open_rms_mv = 1e3*open_rms
print open_rms_mv
set open_rms_mv = "$&open_rms_mv"

* calibration short closed, transmitter at static logic 0
alterparam calon=1
reset
alter @vtxp[pwl] = const.zero_p
alter @vtxn[pwl] = const.zero_n
op
let idle_static_mv = 1e3*(v(sp) - v(sn))
let short_p = 1/(@n.xterm.nshortnp[gds] + @n.xterm.nshortpp[gds])
let short_n = 1/(@n.xterm.nshortnn[gds] + @n.xterm.nshortpn[gds])
compose short values $&short_p $&short_n
let short_switch_ohm = vecmax(short)
print idle_static_mv short_switch_ohm
set idle_static_mv = "$&idle_static_mv"

* calibration short closed, transmitter sending PRBS7
alter @vtxp[pwl] = const.prbs_p
alter @vtxn[pwl] = const.prbs_n
tran 20p $&const.window_stop
let slicer_in = v(sp) - v(sn)
meas tran cal_mean avg slicer_in from=$&const.window_start to=$&const.window_stop
meas tran cal_rms rms slicer_in from=$&const.window_start to=$&const.window_stop
let idle_prbs_mean_mv = 1e3*cal_mean
let idle_residual_rms_mv = 1e3*cal_rms
let cal_leak_ratio = idle_residual_rms_mv/$open_rms_mv
compose residuals values $idle_static_mv $&idle_prbs_mean_mv
let idle_residual_mv = vecmax(abs(residuals))
print idle_prbs_mean_mv idle_residual_rms_mv cal_leak_ratio idle_residual_mv
.endc
.end
