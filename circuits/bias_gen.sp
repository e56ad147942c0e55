* bias_gen
.subckt bias_gen iref vbn1 vbn2 vbdac vdd vss

* reference
Nref iref iref vss vss nmos_lvt nfin=10 asej=9.18e-15 adej=9.18e-15 psej=6.08e-07 pdej=6.08e-07 $ 20 uA at 2 uA per fin
Nsink vbp iref vss vss nmos_lvt nfin=10 asej=9.18e-15 adej=9.18e-15 psej=6.08e-07 pdej=6.08e-07 $ copies iref into the pmos diode
Npdiode vbp vbp vdd vdd pmos_lvt nfin=11 asej=1.01e-14 adej=1.01e-14 psej=6.62e-07 pdej=6.62e-07 $ 11 fins to match the 11-fin sources, which run about 10 % high at tt from their drain voltages

* stage 1 tail bias
Npsource1 vbn1 vbp vdd vdd pmos_lvt nfin=11 asej=1.01e-14 adej=1.01e-14 psej=6.62e-07 pdej=6.62e-07 $ same as the diode
Ndiode1 vbn1 vbn1 vss vss nmos_lvt nfin=10 asej=9.18e-15 adej=9.18e-15 psej=6.08e-07 pdej=6.08e-07 $ 2 uA per fin like the stage 1 tails

* stage 2 tail bias
Npsource2 vbn2 vbp vdd vdd pmos_lvt nfin=11 asej=1.01e-14 adej=1.01e-14 psej=6.62e-07 pdej=6.62e-07 $ same as the diode
Ndiode2 vbn2 vbn2 vss vss nmos_lvt nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07 $ 5 uA per fin like the stage 2 tails

* dac unit current
* The unit tracks the slicer's gain through a replica of its clocked tail, fully on as in evaluation,
* plus a share of iref. An rvt copy of an iref diode takes current back from the line. It grows with
* temperature and so cancels the slicer's extra gain when cold, which neither share follows.
Ntailrep taild vdd vss vss nmos_slvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ one fin of the slicer's tail, 44 uA at tt
Ntailload taild taild vdd vdd pmos_slvt nfin=12 asej=1.101e-14 adej=1.101e-14 psej=7.16e-07 pdej=7.16e-07 $ 12 fins set the tail's share of the unit
Ncopytail vbdac taild vdd vdd pmos_slvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ one twelfth of the replica tail
Nflat vbdac vbp vdd vdd pmos_lvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ about 4 uA of iref that does not move with the corner
Nfeed subn vbp vdd vdd pmos_lvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ about 4 uA into the lvt diode
Nsubdiode subn subn vss vss nmos_lvt nfin=5 asej=4.59e-15 adej=4.59e-15 psej=3.38e-07 pdej=3.38e-07 $ near threshold, so an rvt copy runs far below it
Nsubrvt vbdac subn vss vss nmos_rvt nfin=19 asej=1.744e-14 adej=1.744e-14 psej=1.094e-06 pdej=1.094e-06 $ 19 fins take 2.7 uA at 105 C and 1.4 uA at 0 C on the ss corner
Ndiodedac vbdac vbdac vss vss nmos_lvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins against the dac's 2-fin copy, 4 to 8 uA over the corners

Cw_vbp vbp vss {wire_ff*cap_scale*1f}
Cw_taild taild vss {wire_ff*cap_scale*1f}
Cw_subn subn vss {wire_ff*cap_scale*1f}
.ends
