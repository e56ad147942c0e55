* Moori receiver slice: pads to the 8-bit 2 GHz word and its 4 edge samples
.subckt rx_slice padp padn ckip ckin ckqp ckqn iref rstb cal_short
+ ds0 ds0b ds1 ds1b
+ dt1 dt2 dt3 dt4 dt5 dt6 dt7 dt8 dt9 dt10 dt11 dt12 dt13 dt14 dt15 dt16
+ dt1b dt2b dt3b dt4b dt5b dt6b dt7b dt8b dt9b dt10b dt11b dt12b dt13b dt14b dt15b dt16b
+ es0 es0b es1 es1b
+ et1 et2 et3 et4 et5 et6 et7 et8 et9 et10 et11 et12 et13 et14 et15 et16
+ et1b et2b et3b et4b et5b et6b et7b et8b et9b et10b et11b et12b et13b et14b et15b et16b
+ cpe_p0 cpe_p1 cpe_p2 cpe_p3 cpe_p4 cpe_p5 cpe_p6 cpe_n0 cpe_n1 cpe_n2 cpe_n3 cpe_n4 cpe_n5
+ cme_p0 cme_p1 cme_p2 cme_p3 cme_p4 cme_p5 cme_p6 cme_n0 cme_n1 cme_n2 cme_n3 cme_n4 cme_n5
+ cpo_p0 cpo_p1 cpo_p2 cpo_p3 cpo_p4 cpo_p5 cpo_p6 cpo_n0 cpo_n1 cpo_n2 cpo_n3 cpo_n4 cpo_n5
+ cmo_p0 cmo_p1 cmo_p2 cmo_p3 cmo_p4 cmo_p5 cmo_p6 cmo_n0 cmo_n1 cmo_n2 cmo_n3 cmo_n4 cmo_n5
+ ced_p0 ced_p1 ced_p2 ced_p3 ced_p4 ced_p5 ced_p6 ced_n0 ced_n1 ced_n2 ced_n3 ced_n4 ced_n5
+ d0 d1 d2 d3 d4 d5 d6 d7 e0 e1 e2 e3 ck2_logic vdd vss
+ dvt_pe_p=0 dvt_pe_n=0 dvt_me_p=0 dvt_me_n=0 dvt_po_p=0 dvt_po_n=0 dvt_mo_p=0 dvt_mo_n=0
+ dvt_ed_p=0 dvt_ed_n=0

* front end
Xterm padp padn tp tn cal_short vdd vss rx_term
Xbias iref vbn1 vbn2 vbdac vdd vss bias_gen
Xctle1 tp tn c1p c1n vbn1 vdd vss ctle_stage1
Xctle2 c1p c1n sp sn vbn2 vdd vss ctle_stage2

* clocks
Xpid ckip ckin ckqp ckqn ds0 ds0b ds1 ds1b dt1 dt2 dt3 dt4 dt5 dt6 dt7 dt8 dt9 dt10 dt11 dt12 dt13 dt14 dt15 dt16 dt1b dt2b dt3b dt4b dt5b dt6b dt7b dt8b dt9b dt10b dt11b dt12b dt13b dt14b dt15b dt16b pid_p pid_n vdd vss phase_interpolator
Xpie ckip ckin ckqp ckqn es0 es0b es1 es1b et1 et2 et3 et4 et5 et6 et7 et8 et9 et10 et11 et12 et13 et14 et15 et16 et1b et2b et3b et4b et5b et6b et7b et8b et9b et10b et11b et12b et13b et14b et15b et16b pie_p pie_n vdd vss phase_interpolator
Xclk pid_p pid_n ck ckb vdd vss clock_buffer
Xclke pie_p pie_n cke ckeb vdd vss clock_buffer

* even phase, sampled on ck
Xspe sp sn ck pe_p pe_n ipe_p ipe_n vdd vss slicer dvt_p={dvt_pe_p} dvt_n={dvt_pe_n}
Xsme sp sn ck me_p me_n ime_p ime_n vdd vss slicer dvt_p={dvt_me_p} dvt_n={dvt_me_n}
Xdpe cpe_p0 cpe_p1 cpe_p2 cpe_p3 cpe_p4 cpe_p5 cpe_p6 cpe_n0 cpe_n1 cpe_n2 cpe_n3 cpe_n4 cpe_n5 vbdac ipe_p ipe_n vdd vss offset_dac
Xdme cme_p0 cme_p1 cme_p2 cme_p3 cme_p4 cme_p5 cme_p6 cme_n0 cme_n1 cme_n2 cme_n3 cme_n4 cme_n5 vbdac ime_p ime_n vdd vss offset_dac
Xsle pe_p pe_n me_p me_n qo qob ck qe qeb vdd vss select_latch

* odd phase, sampled on ckb
Xspo sp sn ckb po_p po_n ipo_p ipo_n vdd vss slicer dvt_p={dvt_po_p} dvt_n={dvt_po_n}
Xsmo sp sn ckb mo_p mo_n imo_p imo_n vdd vss slicer dvt_p={dvt_mo_p} dvt_n={dvt_mo_n}
Xdpo cpo_p0 cpo_p1 cpo_p2 cpo_p3 cpo_p4 cpo_p5 cpo_p6 cpo_n0 cpo_n1 cpo_n2 cpo_n3 cpo_n4 cpo_n5 vbdac ipo_p ipo_n vdd vss offset_dac
Xdmo cmo_p0 cmo_p1 cmo_p2 cmo_p3 cmo_p4 cmo_p5 cmo_p6 cmo_n0 cmo_n1 cmo_n2 cmo_n3 cmo_n4 cmo_n5 vbdac imo_p imo_n vdd vss offset_dac
Xslo po_p po_n mo_p mo_n qe qeb ckb qo qob vdd vss select_latch

* retimers, divider and demux tree
* Each stream is retimed by a latch that closes on its own phase's next rising edge, so it leaves on the
* opposite 8 GHz edge whatever the select latch's delay, and its first demux stage samples it half a bit later.
Xrt_e qe ck ckb re vdd vss retimer
Xrt_o qo ckb ck ro vdd vss retimer
Xdiv ck ckb rstb ck4e ck4eb ck4o ck4ob ck2 ck2b ck2_logic vdd vss clock_divider
Xdm_e re ck4e ck4eb ea eb vdd vss demux_1to2
Xdm_ea ea ck2 ck2b d0 d4 vdd vss demux_1to2
Xdm_eb eb ck2 ck2b d2 d6 vdd vss demux_1to2
Xdm_o ro ck4o ck4ob oa ob vdd vss demux_1to2
Xdm_oa oa ck2 ck2b d1 d5 vdd vss demux_1to2
Xdm_ob ob ck2 ck2b d3 d7 vdd vss demux_1to2

* edge sample between an even and the next odd bit, on cke
* The retimer closes on cke's next rising edge, so the stream leaves on cke's falling edge whatever
* the slicer's delay. The odd tree's ck4o takes it half a cke period later, beside the odd stream,
* so e[k] comes out in the slot of d[2k+1].
Xsed sp sn cke ed_p ed_n ied_p ied_n vdd vss slicer dvt_p={dvt_ed_p} dvt_n={dvt_ed_n}
Xded ced_p0 ced_p1 ced_p2 ced_p3 ced_p4 ced_p5 ced_p6 ced_n0 ced_n1 ced_n2 ced_n3 ced_n4 ced_n5 vbdac ied_p ied_n vdd vss offset_dac
Xel ed_p ed_n cke qed vdd vss edge_latch
Xrt_ed qed cke ckeb red vdd vss retimer
Xdm_ed red ck4o ck4ob eda edb vdd vss demux_1to2
Xdm_eda eda ck2 ck2b e0 e2 vdd vss demux_1to2
Xdm_edb edb ck2 ck2b e1 e3 vdd vss demux_1to2

* wire loads on the nets between blocks
Cw_padp padp vss {wire_ff*cap_scale*1f}
Cw_padn padn vss {wire_ff*cap_scale*1f}
Cw_ckip ckip vss {wire_ff*cap_scale*1f}
Cw_ckin ckin vss {wire_ff*cap_scale*1f}
Cw_ckqp ckqp vss {wire_ff*cap_scale*1f}
Cw_ckqn ckqn vss {wire_ff*cap_scale*1f}
Cw_iref iref vss {wire_ff*cap_scale*1f}
Cw_rstb rstb vss {wire_ff*cap_scale*1f}
Cw_cal cal_short vss {wire_ff*cap_scale*1f}
Cw_tp tp vss {wire_ff*cap_scale*1f}
Cw_tn tn vss {wire_ff*cap_scale*1f}
Cw_vbn1 vbn1 vss {wire_ff*cap_scale*1f}
Cw_vbn2 vbn2 vss {wire_ff*cap_scale*1f}
Cw_vbdac vbdac vss {wire_ff*cap_scale*1f}
Cw_c1p c1p vss {wire_ff*cap_scale*1f}
Cw_c1n c1n vss {wire_ff*cap_scale*1f}
Cw_sp sp vss {wire_ff*cap_scale*1f}
Cw_sn sn vss {wire_ff*cap_scale*1f}
Cw_ck ck vss {wire_ff*cap_scale*1f}
Cw_ckb ckb vss {wire_ff*cap_scale*1f}
Cw_pe_p pe_p vss {wire_ff*cap_scale*1f}
Cw_pe_n pe_n vss {wire_ff*cap_scale*1f}
Cw_me_p me_p vss {wire_ff*cap_scale*1f}
Cw_me_n me_n vss {wire_ff*cap_scale*1f}
Cw_po_p po_p vss {wire_ff*cap_scale*1f}
Cw_po_n po_n vss {wire_ff*cap_scale*1f}
Cw_mo_p mo_p vss {wire_ff*cap_scale*1f}
Cw_mo_n mo_n vss {wire_ff*cap_scale*1f}
Cw_ipe_p ipe_p vss {wire_ff*cap_scale*1f}
Cw_ipe_n ipe_n vss {wire_ff*cap_scale*1f}
Cw_ime_p ime_p vss {wire_ff*cap_scale*1f}
Cw_ime_n ime_n vss {wire_ff*cap_scale*1f}
Cw_ipo_p ipo_p vss {wire_ff*cap_scale*1f}
Cw_ipo_n ipo_n vss {wire_ff*cap_scale*1f}
Cw_imo_p imo_p vss {wire_ff*cap_scale*1f}
Cw_imo_n imo_n vss {wire_ff*cap_scale*1f}
Cw_qe qe vss {wire_ff*cap_scale*1f}
Cw_qeb qeb vss {wire_ff*cap_scale*1f}
Cw_qo qo vss {wire_ff*cap_scale*1f}
Cw_qob qob vss {wire_ff*cap_scale*1f}
Cw_re re vss {wire_ff*cap_scale*1f}
Cw_ro ro vss {wire_ff*cap_scale*1f}
Cw_ck4e ck4e vss {wire_ff*cap_scale*1f}
Cw_ck4eb ck4eb vss {wire_ff*cap_scale*1f}
Cw_ck4o ck4o vss {wire_ff*cap_scale*1f}
Cw_ck4ob ck4ob vss {wire_ff*cap_scale*1f}
Cw_ck2 ck2 vss {wire_ff*cap_scale*1f}
Cw_ck2b ck2b vss {wire_ff*cap_scale*1f}
Cw_ck2_logic ck2_logic vss {wire_ff*cap_scale*1f}
Cw_ea ea vss {wire_ff*cap_scale*1f}
Cw_eb eb vss {wire_ff*cap_scale*1f}
Cw_oa oa vss {wire_ff*cap_scale*1f}
Cw_ob ob vss {wire_ff*cap_scale*1f}
Cw_d0 d0 vss {wire_ff*cap_scale*1f}
Cw_d1 d1 vss {wire_ff*cap_scale*1f}
Cw_d2 d2 vss {wire_ff*cap_scale*1f}
Cw_d3 d3 vss {wire_ff*cap_scale*1f}
Cw_d4 d4 vss {wire_ff*cap_scale*1f}
Cw_d5 d5 vss {wire_ff*cap_scale*1f}
Cw_d6 d6 vss {wire_ff*cap_scale*1f}
Cw_d7 d7 vss {wire_ff*cap_scale*1f}
Cw_cpe_p0 cpe_p0 vss {wire_ff*cap_scale*1f}
Cw_cpe_p1 cpe_p1 vss {wire_ff*cap_scale*1f}
Cw_cpe_p2 cpe_p2 vss {wire_ff*cap_scale*1f}
Cw_cpe_p3 cpe_p3 vss {wire_ff*cap_scale*1f}
Cw_cpe_p4 cpe_p4 vss {wire_ff*cap_scale*1f}
Cw_cpe_p5 cpe_p5 vss {wire_ff*cap_scale*1f}
Cw_cpe_p6 cpe_p6 vss {wire_ff*cap_scale*1f}
Cw_cpe_n0 cpe_n0 vss {wire_ff*cap_scale*1f}
Cw_cpe_n1 cpe_n1 vss {wire_ff*cap_scale*1f}
Cw_cpe_n2 cpe_n2 vss {wire_ff*cap_scale*1f}
Cw_cpe_n3 cpe_n3 vss {wire_ff*cap_scale*1f}
Cw_cpe_n4 cpe_n4 vss {wire_ff*cap_scale*1f}
Cw_cpe_n5 cpe_n5 vss {wire_ff*cap_scale*1f}
Cw_cme_p0 cme_p0 vss {wire_ff*cap_scale*1f}
Cw_cme_p1 cme_p1 vss {wire_ff*cap_scale*1f}
Cw_cme_p2 cme_p2 vss {wire_ff*cap_scale*1f}
Cw_cme_p3 cme_p3 vss {wire_ff*cap_scale*1f}
Cw_cme_p4 cme_p4 vss {wire_ff*cap_scale*1f}
Cw_cme_p5 cme_p5 vss {wire_ff*cap_scale*1f}
Cw_cme_p6 cme_p6 vss {wire_ff*cap_scale*1f}
Cw_cme_n0 cme_n0 vss {wire_ff*cap_scale*1f}
Cw_cme_n1 cme_n1 vss {wire_ff*cap_scale*1f}
Cw_cme_n2 cme_n2 vss {wire_ff*cap_scale*1f}
Cw_cme_n3 cme_n3 vss {wire_ff*cap_scale*1f}
Cw_cme_n4 cme_n4 vss {wire_ff*cap_scale*1f}
Cw_cme_n5 cme_n5 vss {wire_ff*cap_scale*1f}
Cw_cpo_p0 cpo_p0 vss {wire_ff*cap_scale*1f}
Cw_cpo_p1 cpo_p1 vss {wire_ff*cap_scale*1f}
Cw_cpo_p2 cpo_p2 vss {wire_ff*cap_scale*1f}
Cw_cpo_p3 cpo_p3 vss {wire_ff*cap_scale*1f}
Cw_cpo_p4 cpo_p4 vss {wire_ff*cap_scale*1f}
Cw_cpo_p5 cpo_p5 vss {wire_ff*cap_scale*1f}
Cw_cpo_p6 cpo_p6 vss {wire_ff*cap_scale*1f}
Cw_cpo_n0 cpo_n0 vss {wire_ff*cap_scale*1f}
Cw_cpo_n1 cpo_n1 vss {wire_ff*cap_scale*1f}
Cw_cpo_n2 cpo_n2 vss {wire_ff*cap_scale*1f}
Cw_cpo_n3 cpo_n3 vss {wire_ff*cap_scale*1f}
Cw_cpo_n4 cpo_n4 vss {wire_ff*cap_scale*1f}
Cw_cpo_n5 cpo_n5 vss {wire_ff*cap_scale*1f}
Cw_cmo_p0 cmo_p0 vss {wire_ff*cap_scale*1f}
Cw_cmo_p1 cmo_p1 vss {wire_ff*cap_scale*1f}
Cw_cmo_p2 cmo_p2 vss {wire_ff*cap_scale*1f}
Cw_cmo_p3 cmo_p3 vss {wire_ff*cap_scale*1f}
Cw_cmo_p4 cmo_p4 vss {wire_ff*cap_scale*1f}
Cw_cmo_p5 cmo_p5 vss {wire_ff*cap_scale*1f}
Cw_cmo_p6 cmo_p6 vss {wire_ff*cap_scale*1f}
Cw_cmo_n0 cmo_n0 vss {wire_ff*cap_scale*1f}
Cw_cmo_n1 cmo_n1 vss {wire_ff*cap_scale*1f}
Cw_cmo_n2 cmo_n2 vss {wire_ff*cap_scale*1f}
Cw_cmo_n3 cmo_n3 vss {wire_ff*cap_scale*1f}
Cw_cmo_n4 cmo_n4 vss {wire_ff*cap_scale*1f}
Cw_cmo_n5 cmo_n5 vss {wire_ff*cap_scale*1f}
Cw_ds0 ds0 vss {wire_ff*cap_scale*1f}
Cw_ds0b ds0b vss {wire_ff*cap_scale*1f}
Cw_ds1 ds1 vss {wire_ff*cap_scale*1f}
Cw_ds1b ds1b vss {wire_ff*cap_scale*1f}
Cw_dt1 dt1 vss {wire_ff*cap_scale*1f}
Cw_dt2 dt2 vss {wire_ff*cap_scale*1f}
Cw_dt3 dt3 vss {wire_ff*cap_scale*1f}
Cw_dt4 dt4 vss {wire_ff*cap_scale*1f}
Cw_dt5 dt5 vss {wire_ff*cap_scale*1f}
Cw_dt6 dt6 vss {wire_ff*cap_scale*1f}
Cw_dt7 dt7 vss {wire_ff*cap_scale*1f}
Cw_dt8 dt8 vss {wire_ff*cap_scale*1f}
Cw_dt9 dt9 vss {wire_ff*cap_scale*1f}
Cw_dt10 dt10 vss {wire_ff*cap_scale*1f}
Cw_dt11 dt11 vss {wire_ff*cap_scale*1f}
Cw_dt12 dt12 vss {wire_ff*cap_scale*1f}
Cw_dt13 dt13 vss {wire_ff*cap_scale*1f}
Cw_dt14 dt14 vss {wire_ff*cap_scale*1f}
Cw_dt15 dt15 vss {wire_ff*cap_scale*1f}
Cw_dt16 dt16 vss {wire_ff*cap_scale*1f}
Cw_dt1b dt1b vss {wire_ff*cap_scale*1f}
Cw_dt2b dt2b vss {wire_ff*cap_scale*1f}
Cw_dt3b dt3b vss {wire_ff*cap_scale*1f}
Cw_dt4b dt4b vss {wire_ff*cap_scale*1f}
Cw_dt5b dt5b vss {wire_ff*cap_scale*1f}
Cw_dt6b dt6b vss {wire_ff*cap_scale*1f}
Cw_dt7b dt7b vss {wire_ff*cap_scale*1f}
Cw_dt8b dt8b vss {wire_ff*cap_scale*1f}
Cw_dt9b dt9b vss {wire_ff*cap_scale*1f}
Cw_dt10b dt10b vss {wire_ff*cap_scale*1f}
Cw_dt11b dt11b vss {wire_ff*cap_scale*1f}
Cw_dt12b dt12b vss {wire_ff*cap_scale*1f}
Cw_dt13b dt13b vss {wire_ff*cap_scale*1f}
Cw_dt14b dt14b vss {wire_ff*cap_scale*1f}
Cw_dt15b dt15b vss {wire_ff*cap_scale*1f}
Cw_dt16b dt16b vss {wire_ff*cap_scale*1f}
Cw_es0 es0 vss {wire_ff*cap_scale*1f}
Cw_es0b es0b vss {wire_ff*cap_scale*1f}
Cw_es1 es1 vss {wire_ff*cap_scale*1f}
Cw_es1b es1b vss {wire_ff*cap_scale*1f}
Cw_et1 et1 vss {wire_ff*cap_scale*1f}
Cw_et2 et2 vss {wire_ff*cap_scale*1f}
Cw_et3 et3 vss {wire_ff*cap_scale*1f}
Cw_et4 et4 vss {wire_ff*cap_scale*1f}
Cw_et5 et5 vss {wire_ff*cap_scale*1f}
Cw_et6 et6 vss {wire_ff*cap_scale*1f}
Cw_et7 et7 vss {wire_ff*cap_scale*1f}
Cw_et8 et8 vss {wire_ff*cap_scale*1f}
Cw_et9 et9 vss {wire_ff*cap_scale*1f}
Cw_et10 et10 vss {wire_ff*cap_scale*1f}
Cw_et11 et11 vss {wire_ff*cap_scale*1f}
Cw_et12 et12 vss {wire_ff*cap_scale*1f}
Cw_et13 et13 vss {wire_ff*cap_scale*1f}
Cw_et14 et14 vss {wire_ff*cap_scale*1f}
Cw_et15 et15 vss {wire_ff*cap_scale*1f}
Cw_et16 et16 vss {wire_ff*cap_scale*1f}
Cw_et1b et1b vss {wire_ff*cap_scale*1f}
Cw_et2b et2b vss {wire_ff*cap_scale*1f}
Cw_et3b et3b vss {wire_ff*cap_scale*1f}
Cw_et4b et4b vss {wire_ff*cap_scale*1f}
Cw_et5b et5b vss {wire_ff*cap_scale*1f}
Cw_et6b et6b vss {wire_ff*cap_scale*1f}
Cw_et7b et7b vss {wire_ff*cap_scale*1f}
Cw_et8b et8b vss {wire_ff*cap_scale*1f}
Cw_et9b et9b vss {wire_ff*cap_scale*1f}
Cw_et10b et10b vss {wire_ff*cap_scale*1f}
Cw_et11b et11b vss {wire_ff*cap_scale*1f}
Cw_et12b et12b vss {wire_ff*cap_scale*1f}
Cw_et13b et13b vss {wire_ff*cap_scale*1f}
Cw_et14b et14b vss {wire_ff*cap_scale*1f}
Cw_et15b et15b vss {wire_ff*cap_scale*1f}
Cw_et16b et16b vss {wire_ff*cap_scale*1f}
Cw_pid_p pid_p vss {wire_ff*cap_scale*1f}
Cw_pid_n pid_n vss {wire_ff*cap_scale*1f}
Cw_pie_p pie_p vss {wire_ff*cap_scale*1f}
Cw_pie_n pie_n vss {wire_ff*cap_scale*1f}
Cw_cke cke vss {wire_ff*cap_scale*1f}
Cw_ckeb ckeb vss {wire_ff*cap_scale*1f}
Cw_ed_p ed_p vss {wire_ff*cap_scale*1f}
Cw_ed_n ed_n vss {wire_ff*cap_scale*1f}
Cw_ied_p ied_p vss {wire_ff*cap_scale*1f}
Cw_ied_n ied_n vss {wire_ff*cap_scale*1f}
Cw_qed qed vss {wire_ff*cap_scale*1f}
Cw_red red vss {wire_ff*cap_scale*1f}
Cw_eda eda vss {wire_ff*cap_scale*1f}
Cw_edb edb vss {wire_ff*cap_scale*1f}
Cw_e0 e0 vss {wire_ff*cap_scale*1f}
Cw_e1 e1 vss {wire_ff*cap_scale*1f}
Cw_e2 e2 vss {wire_ff*cap_scale*1f}
Cw_e3 e3 vss {wire_ff*cap_scale*1f}
Cw_ced_p0 ced_p0 vss {wire_ff*cap_scale*1f}
Cw_ced_p1 ced_p1 vss {wire_ff*cap_scale*1f}
Cw_ced_p2 ced_p2 vss {wire_ff*cap_scale*1f}
Cw_ced_p3 ced_p3 vss {wire_ff*cap_scale*1f}
Cw_ced_p4 ced_p4 vss {wire_ff*cap_scale*1f}
Cw_ced_p5 ced_p5 vss {wire_ff*cap_scale*1f}
Cw_ced_p6 ced_p6 vss {wire_ff*cap_scale*1f}
Cw_ced_n0 ced_n0 vss {wire_ff*cap_scale*1f}
Cw_ced_n1 ced_n1 vss {wire_ff*cap_scale*1f}
Cw_ced_n2 ced_n2 vss {wire_ff*cap_scale*1f}
Cw_ced_n3 ced_n3 vss {wire_ff*cap_scale*1f}
Cw_ced_n4 ced_n4 vss {wire_ff*cap_scale*1f}
Cw_ced_n5 ced_n5 vss {wire_ff*cap_scale*1f}
.ends rx_slice
