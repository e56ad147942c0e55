* ctle_stage1
.subckt ctle_stage1 inp inn outp outn vbn vdd vss

* loads
Rloadp vdd outp {380*res_scale} $ 125 mV drop at 330 uA, just under 150 mV at ss hot
Rloadn vdd outn {380*res_scale}

* input pair
Ninp outn inp sp vss nmos_slvt nfin=270 asej=2.479e-13 adej=2.479e-13 psej=1.465e-05 pdej=1.465e-05 $ 1.2 uA per fin puts V* near 80 mV, slvt keeps the sources high at a 0.45 V input
Ninn outp inn sn vss nmos_slvt nfin=270 asej=2.479e-13 adej=2.479e-13 psej=1.465e-05 pdej=1.465e-05 $ matches ninp

* degeneration
Rdegen sp sn {580*res_scale} $ dc gain near 0.9
Cdegen sp sn {137f*cap_scale} $ zero near 2 GHz

* tails
Ntailp sp vbn vss vss nmos_lvt nfin=150 asej=1.377e-13 adej=1.377e-13 psej=8.168e-06 pdej=8.168e-06 $ 15 times the 10-fin bias diode, 2 uA per fin keeps vdsat well under the tail headroom
Ntailn sn vbn vss vss nmos_lvt nfin=150 asej=1.377e-13 adej=1.377e-13 psej=8.168e-06 pdej=8.168e-06 $ matches ntailp

Cw_sp sp vss {wire_ff*cap_scale*1f}
Cw_sn sn vss {wire_ff*cap_scale*1f}
.ends
