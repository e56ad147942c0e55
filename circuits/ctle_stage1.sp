* ctle_stage1
.subckt ctle_stage1 inp inn outp outn vbn vdd vss

* loads
Rloadp vdd outp {780*res_scale} $ 120 mV drop at 155 uA, 150 mV at ss hot
Rloadn vdd outn {780*res_scale}

* input pair
Ninp outn inp sp vss nmos_slvt nfin=80 asej=7.344e-14 adej=7.344e-14 psej=4.388e-06 pdej=4.388e-06 $ 2 uA per fin for V* near 0.09 V, slvt keeps the sources high at a 0.45 V input
Ninn outp inn sn vss nmos_slvt nfin=80 asej=7.344e-14 adej=7.344e-14 psej=4.388e-06 pdej=4.388e-06 $ matches ninp

* degeneration
Rdegen sp sn {1400*res_scale} $ sets the dc gain against gm
Cdegen sp sn {57f*cap_scale} $ zero near 2 GHz

* tails
Ntailp sp vbn vss vss nmos_lvt nfin=75 asej=6.885e-14 adej=6.885e-14 psej=4.118e-06 pdej=4.118e-06 $ 7.5 times the 10-fin bias diode, 2 uA per fin keeps vdsat under the 0.1 V tail headroom
Ntailn sn vbn vss vss nmos_lvt nfin=75 asej=6.885e-14 adej=6.885e-14 psej=4.118e-06 pdej=4.118e-06 $ matches ntailp

Cw_sp sp vss {wire_ff*cap_scale*1f}
Cw_sn sn vss {wire_ff*cap_scale*1f}
.ends
