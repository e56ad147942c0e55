* offset_dac
.subckt offset_dac p0 p1 p2 p3 p4 p5 p6 n0 n1 n2 n3 n4 n5 vbdac dacp dacn vdd vss

* local bias lines, one coarse fin near eight fine units
Nncopy mirror vbdac vss vss nmos_lvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ copies the 2-fin unit diode in bias_gen, and only two gates on the shared vbdac line
Npdiode mirror mirror vdd vdd pmos_lvt nfin=5 asej=4.59e-15 adej=4.59e-15 psej=3.38e-07 pdej=3.38e-07 $ 5 fins against 10 for the copies give each line twice its current, which makes up for the source switches' drop
Npfine fine mirror vdd vdd pmos_lvt nfin=10 asej=9.18e-15 adej=9.18e-15 psej=6.08e-07 pdej=6.08e-07 $ into the fine diode
Nnfine fine fine vss vss nmos_lvt nfin=18 asej=1.652e-14 adej=1.652e-14 psej=1.04e-06 pdej=1.04e-06 $ 18 fins set just under 1 uA per unit fin at tt
Npcoarse coarse mirror vdd vdd pmos_lvt nfin=10 asej=9.18e-15 adej=9.18e-15 psej=6.08e-07 pdej=6.08e-07 $ into the coarse diode
Nncoarse coarse coarse vss vss nmos_lvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ 9 times the fine density in fins gives about eight fine units per coarse fin (8.1 at ss 105 C)

* units on dacn and their source switches
* The switches sit in the sources, so an enabled unit's drain is the integration node itself. A
* drain switch leaves a node between switch and unit whose charge takes much of a fine unit's
* current in the evaluation (step 1.8 mV and reach 122 mV at tt).
Nunitn0 dacn fine srcn0 vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin of the fine line
Nswn0 srcn0 n0 vss vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ one fin for one fine fin, just under 1 uA at tt
Nunitn1 dacn fine srcn1 vss nmos_lvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins of the fine line
Nswn1 srcn1 n1 vss vss nmos_lvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ as nswn0, two fins for twice the current
Nunitn2 dacn fine srcn2 vss nmos_lvt nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07 $ 4 fins of the fine line
Nswn2 srcn2 n2 vss vss nmos_lvt nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07 $ as nswn0, four fins
Nunitn3 dacn coarse srcn3 vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin of the coarse line
Nswn3 srcn3 n3 vss vss nmos_lvt nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07 $ four fins, half the fine switches' density: a smaller floating source when off, and the drop brings a coarse fin to eight fine units
Nunitn4 dacn coarse srcn4 vss nmos_lvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins of the coarse line
Nswn4 srcn4 n4 vss vss nmos_lvt nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07 $ as nswn3, eight fins
Nunitn5 dacn coarse srcn5 vss nmos_lvt nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07 $ 4 fins of the coarse line
Nswn5 srcn5 n5 vss vss nmos_lvt nfin=16 asej=1.469e-14 adej=1.469e-14 psej=9.32e-07 pdej=9.32e-07 $ as nswn3, 16 fins

* units on dacp, as on dacn
Nunitp0 dacp fine srcp0 vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as nunitn0
Nswp0 srcp0 p0 vss vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as nswn0
Nunitp1 dacp fine srcp1 vss nmos_lvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ as nunitn1
Nswp1 srcp1 p1 vss vss nmos_lvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ as nswn1
Nunitp2 dacp fine srcp2 vss nmos_lvt nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07 $ as nunitn2
Nswp2 srcp2 p2 vss vss nmos_lvt nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07 $ as nswn2
Nunitp3 dacp coarse srcp3 vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as nunitn3
Nswp3 srcp3 p3 vss vss nmos_lvt nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07 $ as nswn3
Nunitp4 dacp coarse srcp4 vss nmos_lvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ as nunitn4
Nswp4 srcp4 p4 vss vss nmos_lvt nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07 $ as nswn4
Nunitp5 dacp coarse srcp5 vss nmos_lvt nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07 $ as nunitn5
Nswp5 srcp5 p5 vss vss nmos_lvt nfin=16 asej=1.469e-14 adej=1.469e-14 psej=9.32e-07 pdej=9.32e-07 $ as nswn5

* code -64 on dacp
* Its unit would put 8 fins of drain on dacp alone, which sets a 28 mV offset at code 0, so it
* takes a drain switch instead, whose smaller drain a capacitor on dacn balances.
Nunitp6 up6 coarse vss vss nmos_lvt nfin=9 asej=8.262e-15 adej=8.262e-15 psej=5.54e-07 pdej=5.54e-07 $ 64 units, the ninth fin making up for what the drain switch takes
Nswp6 dacp p6 up6 vss nmos_lvt nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07 $ four fins, a small drain on dacp
Cbal dacn vss 0.17f $ the off drain of nswp6 as an ac run finds it, and like a junction it takes no cap_scale

Cw_mirror mirror vss {wire_ff*cap_scale*1f}
Cw_fine fine vss {wire_ff*cap_scale*1f}
Cw_coarse coarse vss {wire_ff*cap_scale*1f}
Cw_srcn0 srcn0 vss {wire_ff*cap_scale*1f}
Cw_srcn1 srcn1 vss {wire_ff*cap_scale*1f}
Cw_srcn2 srcn2 vss {wire_ff*cap_scale*1f}
Cw_srcn3 srcn3 vss {wire_ff*cap_scale*1f}
Cw_srcn4 srcn4 vss {wire_ff*cap_scale*1f}
Cw_srcn5 srcn5 vss {wire_ff*cap_scale*1f}
Cw_srcp0 srcp0 vss {wire_ff*cap_scale*1f}
Cw_srcp1 srcp1 vss {wire_ff*cap_scale*1f}
Cw_srcp2 srcp2 vss {wire_ff*cap_scale*1f}
Cw_srcp3 srcp3 vss {wire_ff*cap_scale*1f}
Cw_srcp4 srcp4 vss {wire_ff*cap_scale*1f}
Cw_srcp5 srcp5 vss {wire_ff*cap_scale*1f}
Cw_up6 up6 vss {wire_ff*cap_scale*1f}
.ends
