* bias_gen
.subckt bias_gen iref vbn1 vbn2 vbdac vdd vss

* reference
Nref iref iref vss vss nmos_lvt nfin=10 asej=9.18e-15 adej=9.18e-15 psej=6.08e-07 pdej=6.08e-07 $ 20 uA at 2 uA per fin
Nsink vbp iref vss vss nmos_lvt nfin=10 asej=9.18e-15 adej=9.18e-15 psej=6.08e-07 pdej=6.08e-07 $ copies iref into the pmos diode
Npdiode vbp vbp vdd vdd pmos_lvt nfin=11 asej=1.01e-14 adej=1.01e-14 psej=6.62e-07 pdej=6.62e-07 $ 11 fins so the 1-fin dac source lands on 2 uA, both mirrors run about 10 % high at tt from their drain voltages

* stage 1 tail bias
Npsource1 vbn1 vbp vdd vdd pmos_lvt nfin=11 asej=1.01e-14 adej=1.01e-14 psej=6.62e-07 pdej=6.62e-07 $ same as the diode
Ndiode1 vbn1 vbn1 vss vss nmos_lvt nfin=10 asej=9.18e-15 adej=9.18e-15 psej=6.08e-07 pdej=6.08e-07 $ 2 uA per fin like the stage 1 tails

* stage 2 tail bias
Npsource2 vbn2 vbp vdd vdd pmos_lvt nfin=11 asej=1.01e-14 adej=1.01e-14 psej=6.62e-07 pdej=6.62e-07 $ same as the diode
Ndiode2 vbn2 vbn2 vss vss nmos_lvt nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07 $ 5 uA per fin like the stage 2 tails

* dac unit bias
Npsourcedac vbdac vbp vdd vdd pmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ one eleventh of the diode
Ndiodedac vbdac vbdac vss vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ fixed by the dac interface

Cw_vbp vbp vss {wire_ff*cap_scale*1f}
.ends
