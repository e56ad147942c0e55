Moori front end: termination and CTLE into four slicer inputs

.param vcm=0.45 calon=0

* supply, reference and controls
Vdd vdd 0 {vdd}
Iref vdd iref 20u
Vcal cal_short 0 {calon*vdd}

* transmitter, 0.5 Vppd open circuit behind 50 ohm and its own pads
Vtxcm txcm 0 {vcm}
Vtxp txsp txcm dc 0 ac 0.25
Vtxn txsn txcm dc 0 ac 0.25 180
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
Xterm padp padn cal_short vdd 0 rx_term
Xbias iref vbn1 vbn2 vbdac vdd 0 bias_gen
Xctle1 padp padn c1p c1n vbn1 vdd 0 ctle_stage1
Xctle2 c1p c1n sp sn vbn2 vdd 0 ctle_stage2
Xclk ckp ckn ck ckb vdd 0 clock_buffer

* slicers and their DACs at code 0
Xspe sp sn ck pe_p pe_n ipe_p ipe_n vdd 0 slicer
Xsme sp sn ck me_p me_n ime_p ime_n vdd 0 slicer
Xspo sp sn ckb po_p po_n ipo_p ipo_n vdd 0 slicer
Xsmo sp sn ckb mo_p mo_n imo_p imo_n vdd 0 slicer
Xdpe 0 0 0 0 0 0 0 vbdac ipe_p ipe_n vdd 0 offset_dac
Xdme 0 0 0 0 0 0 0 vbdac ime_p ime_n vdd 0 offset_dac
Xdpo 0 0 0 0 0 0 0 vbdac ipo_p ipo_n vdd 0 offset_dac
Xdmo 0 0 0 0 0 0 0 vbdac imo_p imo_n vdd 0 offset_dac

* wire on the nets between blocks
Cw_padp padp 0 {wire_ff*cap_scale*1f}
Cw_padn padn 0 {wire_ff*cap_scale*1f}
Cw_cal cal_short 0 {wire_ff*cap_scale*1f}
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
Cw_pe_p pe_p 0 {wire_ff*cap_scale*1f}
Cw_pe_n pe_n 0 {wire_ff*cap_scale*1f}
Cw_me_p me_p 0 {wire_ff*cap_scale*1f}
Cw_me_n me_n 0 {wire_ff*cap_scale*1f}
Cw_po_p po_p 0 {wire_ff*cap_scale*1f}
Cw_po_n po_n 0 {wire_ff*cap_scale*1f}
Cw_mo_p mo_p 0 {wire_ff*cap_scale*1f}
Cw_mo_n mo_n 0 {wire_ff*cap_scale*1f}
Cw_ipe_p ipe_p 0 {wire_ff*cap_scale*1f}
Cw_ipe_n ipe_n 0 {wire_ff*cap_scale*1f}
Cw_ime_p ime_p 0 {wire_ff*cap_scale*1f}
Cw_ime_n ime_n 0 {wire_ff*cap_scale*1f}
Cw_ipo_p ipo_p 0 {wire_ff*cap_scale*1f}
Cw_ipo_n ipo_n 0 {wire_ff*cap_scale*1f}
Cw_imo_p imo_p 0 {wire_ff*cap_scale*1f}
Cw_imo_n imo_n 0 {wire_ff*cap_scale*1f}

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

* calibration short closed, transmitter idle at zero differential
alterparam calon=1
reset
op
let idle_residual_mv = 1e3*abs(v(sp) - v(sn))
print idle_residual_mv

* short resistance from the pad divider at 1 MHz, with and without the short
ac lin 1 1meg 1meg
let ratio_open = $open_pad/0.5
let ratio_shorted = mag(v(padp) - v(padn))/0.5
let load_open = 100*ratio_open/(1 - ratio_open)
let load_shorted = 100*ratio_shorted/(1 - ratio_shorted)
let cal_short_ohm = 1/(1/load_shorted - 1/load_open)
print cal_short_ohm
.endc
.end
