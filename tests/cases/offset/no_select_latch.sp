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
Xdpe cpe0 cpe1 cpe2 cpe3 cpe4 cpe5 cpe6 vbdac ipe_p ipe_n vdd vss offset_dac
Xdme cme0 cme1 cme2 cme3 cme4 cme5 cme6 vbdac ime_p ime_n vdd vss offset_dac
Xdpo cpo0 cpo1 cpo2 cpo3 cpo4 cpo5 cpo6 vbdac ipo_p ipo_n vdd vss offset_dac
Xdmo cmo0 cmo1 cmo2 cmo3 cmo4 cmo5 cmo6 vbdac imo_p imo_n vdd vss offset_dac
Xsle pe_p pe_n me_p me_n qo qob ck qe qeb vdd vss select_latch
.ends rx_slice
