* rx_slice with the odd select latch left out
.subckt rx_slice padp padn ckp ckn iref cal_short vdd vss
Xterm padp padn tp tn cal_short vdd vss rx_term
Xbias iref vbn1 vbn2 vbdac vdd vss bias_gen
Xctle1 tp tn c1p c1n vbn1 vdd vss ctle_stage1
Xctle2 c1p c1n sp sn vbn2 vdd vss ctle_stage2
Xclk ckp ckn ck ckb vdd vss clock_buffer
Xspe sp sn ck pe_p pe_n ipe_p ipe_n vdd vss slicer
Xsme sp sn ck me_p me_n ime_p ime_n vdd vss slicer
Xspo sp sn ckb po_p po_n ipo_p ipo_n vdd vss slicer
Xsmo sp sn ckb mo_p mo_n imo_p imo_n vdd vss slicer
Xdpe cpe_p0 cpe_p1 cpe_p2 cpe_p3 cpe_p4 cpe_p5 cpe_p6 cpe_n0 cpe_n1 cpe_n2 cpe_n3 cpe_n4 cpe_n5 vbdac ipe_p ipe_n vdd vss offset_dac
Xdme cme_p0 cme_p1 cme_p2 cme_p3 cme_p4 cme_p5 cme_p6 cme_n0 cme_n1 cme_n2 cme_n3 cme_n4 cme_n5 vbdac ime_p ime_n vdd vss offset_dac
Xdpo cpo_p0 cpo_p1 cpo_p2 cpo_p3 cpo_p4 cpo_p5 cpo_p6 cpo_n0 cpo_n1 cpo_n2 cpo_n3 cpo_n4 cpo_n5 vbdac ipo_p ipo_n vdd vss offset_dac
Xdmo cmo_p0 cmo_p1 cmo_p2 cmo_p3 cmo_p4 cmo_p5 cmo_p6 cmo_n0 cmo_n1 cmo_n2 cmo_n3 cmo_n4 cmo_n5 vbdac imo_p imo_n vdd vss offset_dac
Xsle pe_p pe_n me_p me_n qo qob ck qe qeb vdd vss select_latch
.ends rx_slice
