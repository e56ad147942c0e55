* offset_dac
.subckt offset_dac p0 p1 p2 p3 p4 p5 p6 n0 n1 n2 n3 n4 n5 vbdac dacp dacn vdd vss

* local bias lines, one coarse fin near eight fine units
Nncopy mirror vbdac vss vss nmos_lvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ copies the 2-fin unit diode in bias_gen, and only two gates on the shared vbdac line
Npdiode mirror mirror vdd vdd pmos_lvt nfin=10 asej=9.18e-15 adej=9.18e-15 psej=6.08e-07 pdej=6.08e-07 $ 10 fins against 20 and 22 for the copies, so the coarse line can be set in steps of a twentieth
Npfine fine mirror vdd vdd pmos_lvt nfin=20 asej=1.836e-14 adej=1.836e-14 psej=1.148e-06 pdej=1.148e-06 $ twice the diode's current into the fine diode, which makes up for the source switches' drop
Nnfine fine fine vss vss nmos_lvt nfin=18 asej=1.652e-14 adej=1.652e-14 psej=1.04e-06 pdej=1.04e-06 $ 18 fins set just under 1 uA per unit fin at tt
Npcoarse coarse mirror vdd vdd pmos_lvt nfin=22 asej=2.02e-14 adej=2.02e-14 psej=1.256e-06 pdej=1.256e-06 $ 1.1 times the fine copy, which puts the coarse bits between their ss 105 C and ss 0 C weights
Nncoarse coarse coarse vss vss nmos_lvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins on 1.1 times the fine current, so a coarse fin carries about ten fine units' current and weighs about eight

* fine units on dacn behind source switches
* An enabled unit's drain is the integration node itself, so the fine bits keep their weights.
Nunitn0 dacn fine srcn0 vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin of the fine line
Nswn0 srcn0 n0 vss vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ one fin for one fine fin, just under 1 uA at tt
Nunitn1 dacn fine srcn1 vss nmos_lvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins of the fine line
Nswn1 srcn1 n1 vss vss nmos_lvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ as nswn0, two fins for twice the current
Nunitn2 dacn fine srcn2 vss nmos_lvt nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07 $ 4 fins of the fine line
Nswn2 srcn2 n2 vss vss nmos_lvt nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07 $ as nswn0, four fins

* coarse units on dacn behind drain switches
* A unit's source is on vss, so an off unit holds its drain at vss and no node floats between
* decisions. The switches get lower densities as the bits grow, because a bit's weight rises with
* its switch's density (the switch then stays saturated further down the integration).
Nunitn3 un3 coarse vss vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin of the coarse line
Nswn3 dacn n3 un3 vss nmos_slvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ one slvt fin, the smallest switch. lvt and rvt switches here stopped the calibration decks on time steps too small under KLU
Nunitn4 un4 coarse vss vss nmos_lvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins of the coarse line
Nswn4 dacn n4 un4 vss nmos_slvt nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07 $ three fins bring bit 4 to twice bit 3
Nunitn5 un5 coarse vss vss nmos_lvt nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07 $ 4 fins of the coarse line
Nswn5 dacn n5 un5 vss nmos_slvt nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07 $ eight fins bring bit 5 to four times bit 3, where seven made the step from 31 to 32 twice the mean

* units on dacp, as on dacn
Nunitp0 dacp fine srcp0 vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as nunitn0
Nswp0 srcp0 p0 vss vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as nswn0
Nunitp1 dacp fine srcp1 vss nmos_lvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ as nunitn1
Nswp1 srcp1 p1 vss vss nmos_lvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ as nswn1
Nunitp2 dacp fine srcp2 vss nmos_lvt nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07 $ as nunitn2
Nswp2 srcp2 p2 vss vss nmos_lvt nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07 $ as nswn2
Nunitp3 up3 coarse vss vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as nunitn3
Nswp3 dacp p3 up3 vss nmos_slvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as nswn3
Nunitp4 up4 coarse vss vss nmos_lvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ as nunitn4
Nswp4 dacp p4 up4 vss nmos_slvt nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07 $ as nswn4
Nunitp5 up5 coarse vss vss nmos_lvt nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07 $ as nunitn5
Nswp5 dacp p5 up5 vss nmos_slvt nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07 $ as nswn5

* code -64 on dacp
* Its switch has no partner on dacn, so a capacitor there balances its off drain.
Nunitp6 up6 coarse vss vss nmos_lvt nfin=9 asej=8.262e-15 adej=8.262e-15 psej=5.54e-07 pdej=5.54e-07 $ 64 units, the ninth fin making up for what the drain switch takes
Nswp6 dacp p6 up6 vss nmos_lvt nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07 $ four fins, a small drain on dacp
Cbal dacn vss 0.17f $ the off drain of nswp6 as an ac run finds it, and like a junction it takes no cap_scale

Cw_mirror mirror vss {wire_ff*cap_scale*1f}
Cw_fine fine vss {wire_ff*cap_scale*1f}
Cw_coarse coarse vss {wire_ff*cap_scale*1f}
Cw_srcn0 srcn0 vss {wire_ff*cap_scale*1f}
Cw_srcn1 srcn1 vss {wire_ff*cap_scale*1f}
Cw_srcn2 srcn2 vss {wire_ff*cap_scale*1f}
Cw_un3 un3 vss {wire_ff*cap_scale*1f}
Cw_un4 un4 vss {wire_ff*cap_scale*1f}
Cw_un5 un5 vss {wire_ff*cap_scale*1f}
Cw_srcp0 srcp0 vss {wire_ff*cap_scale*1f}
Cw_srcp1 srcp1 vss {wire_ff*cap_scale*1f}
Cw_srcp2 srcp2 vss {wire_ff*cap_scale*1f}
Cw_up3 up3 vss {wire_ff*cap_scale*1f}
Cw_up4 up4 vss {wire_ff*cap_scale*1f}
Cw_up5 up5 vss {wire_ff*cap_scale*1f}
Cw_up6 up6 vss {wire_ff*cap_scale*1f}
.ends
