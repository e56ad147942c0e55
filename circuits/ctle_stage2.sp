* ctle_stage2
.subckt ctle_stage2 inp inn outp outn vbn vdd vss

* loads
Rloadp vdd outp {600*res_scale} $ 120 mV drop at 200 uA
Rloadn vdd outn {600*res_scale}

* input pair
Ninp outn inp sp vss nmos_lvt nfin=100 asej=9.18e-14 adej=9.18e-14 psej=5.468e-06 pdej=5.468e-06 $ 2 uA per fin for V* near 0.09 V
Ninn outp inn sn vss nmos_lvt nfin=100 asej=9.18e-14 adej=9.18e-14 psej=5.468e-06 pdej=5.468e-06 $ matches ninp

* degeneration
Rdegen sp sn {450*res_scale} $ dc gain near 1.2, this stage adds gain more than boost
Cdegen sp sn {110f*cap_scale} $ zero near 3 GHz

* tails
Ntailp sp vbn vss vss nmos_lvt nfin=40 asej=3.672e-14 adej=3.672e-14 psej=2.228e-06 pdej=2.228e-06 $ 10 times the 4-fin bias diode, the 0.58 V input leaves room for 5 uA per fin
Ntailn sn vbn vss vss nmos_lvt nfin=40 asej=3.672e-14 adej=3.672e-14 psej=2.228e-06 pdej=2.228e-06 $ matches ntailp

Cw_sp sp vss {wire_ff*cap_scale*1f}
Cw_sn sn vss {wire_ff*cap_scale*1f}
.ends
