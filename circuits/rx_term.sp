* rx_term
.subckt rx_term padp padn cal_short vdd vss

* pads
Cpadp padp vss {150f*cap_scale}
Cpadn padn vss {150f*cap_scale}

* termination
Rtermp padp ctr {50*res_scale}
Rtermn padn ctr {50*res_scale}
Cctr ctr vss {1p*cap_scale} $ common-mode return for the pads, the tap has no dc path

* calibration short
Nshortn padp cal_short padn vss nmos_slvt nfin=240 asej=2.203e-13 adej=2.203e-13 psej=1.303e-05 pdej=1.303e-05 $ helps the pmos near the low end of the common mode
Nshortp padp cal_shortb padn vdd pmos_slvt nfin=240 asej=2.203e-13 adej=2.203e-13 psej=1.303e-05 pdej=1.303e-05 $ carries the short at ss with 0.45 V of drive, about 40 ohm there with the nmos
Ninvn cal_shortb cal_short vss vss nmos_lvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ static control, drive is not critical
Ninvp cal_shortb cal_short vdd vdd pmos_lvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ static control, drive is not critical

Cw_ctr ctr vss {wire_ff*cap_scale*1f}
Cw_cal_shortb cal_shortb vss {wire_ff*cap_scale*1f}
.ends
