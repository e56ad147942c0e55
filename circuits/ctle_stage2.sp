* ctle_stage2
.subckt ctle_stage2 inp inn outp outn vbn vdd vss

* loads
Rloadp vdd outp {295*res_scale} $ 127 mV drop at 430 uA
Rloadn vdd outn {295*res_scale}

* input pair
Ninp outn inp sp vss nmos_lvt nfin=240 asej=2.203e-13 adej=2.203e-13 psej=1.303e-05 pdej=1.303e-05 $ 1.8 uA per fin, V* near 90 mV without loading stage 1 past its peak gain of 2
Ninn outp inn sn vss nmos_lvt nfin=240 asej=2.203e-13 adej=2.203e-13 psej=1.303e-05 pdej=1.303e-05 $ matches ninp

* degeneration
Rdegen sp sn {212*res_scale} $ dc gain near 1.35, stage 1 does most of the boost
Cdegen sp sn {120f*cap_scale} $ lifts the top end from about 10 GHz
Rshelf sp shelf {286*res_scale} $ gain steps up by about 1.3 between 300 and 500 MHz
Cshelf shelf sn {1.1p*cap_scale} $ takes out the long tail of the channel's skin and dielectric loss

* tails
Ntailp sp vbn vss vss nmos_lvt nfin=80 asej=7.344e-14 adej=7.344e-14 psej=4.388e-06 pdej=4.388e-06 $ 20 times the 4-fin bias diode, the 0.57 V input leaves room for 5 uA per fin
Ntailn sn vbn vss vss nmos_lvt nfin=80 asej=7.344e-14 adej=7.344e-14 psej=4.388e-06 pdej=4.388e-06 $ matches ntailp

Cw_sp sp vss {wire_ff*cap_scale*1f}
Cw_sn sn vss {wire_ff*cap_scale*1f}
Cw_shelf shelf vss {wire_ff*cap_scale*1f}
.ends
