* rx_term
.subckt rx_term padp padn outp outn cal_short vdd vss

* pads
Cpadp padp vss {150f*cap_scale}
Cpadn padn vss {150f*cap_scale}

* termination
Rtermp padp ctr {50*res_scale}
Rtermn padn ctr {50*res_scale}
Cctr ctr vss {1p*cap_scale} $ common-mode return for the pads, the tap has no dc path

* series switches, closed unless calibrating
Nseriesnp padp cal_shortb outp vss nmos_slvt nfin=96 asej=8.813e-14 adej=8.813e-14 psej=5.252e-06 pdej=5.252e-06 $ takes over from the pmos at the low end of the common mode and at ff
Nseriespp padp cal_short outp vdd pmos_slvt nfin=192 asej=1.763e-13 adej=1.763e-13 psej=1.044e-05 pdej=1.044e-05 $ carries the switch at ss with 0.45 V of drive, the pair is about 110 ohm there into the ctle's gate
Nseriesnn padn cal_shortb outn vss nmos_slvt nfin=96 asej=8.813e-14 adej=8.813e-14 psej=5.252e-06 pdej=5.252e-06 $ matches nseriesnp
Nseriespn padn cal_short outn vdd pmos_slvt nfin=192 asej=1.763e-13 adej=1.763e-13 psej=1.044e-05 pdej=1.044e-05 $ matches nseriespp

* calibration short of the ctle input to the centre tap
* Both outputs go to the tap rather than to each other, so the ctle keeps the transmitter's common
* mode while the pads are cut off and its inputs never float.
Nshortnp outp cal_short ctr vss nmos_slvt nfin=16 asej=1.469e-14 adej=1.469e-14 psej=9.32e-07 pdej=9.32e-07 $ small, only holds the gate against the series switch's leakage
Nshortpp outp cal_shortb ctr vdd pmos_slvt nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1.796e-06 pdej=1.796e-06 $ twice the nmos for its 0.45 V of drive at ss, little load on the ctle input when open
Nshortnn outn cal_short ctr vss nmos_slvt nfin=16 asej=1.469e-14 adej=1.469e-14 psej=9.32e-07 pdej=9.32e-07 $ matches nshortnp
Nshortpn outn cal_shortb ctr vdd pmos_slvt nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1.796e-06 pdej=1.796e-06 $ matches nshortpp

* control
Ninvn cal_shortb cal_short vss vss nmos_lvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ static control, drive is not critical
Ninvp cal_shortb cal_short vdd vdd pmos_lvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ static control, drive is not critical

Cw_ctr ctr vss {wire_ff*cap_scale*1f}
Cw_cal_shortb cal_shortb vss {wire_ff*cap_scale*1f}
.ends
