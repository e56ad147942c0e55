* bias_gen
.subckt bias_gen iref vbn1 vbn2 vbdac vdd vss

* reference
Nref iref iref vss vss nmos_lvt nfin=10 asej=9.18e-15 adej=9.18e-15 psej=6.08e-07 pdej=6.08e-07 $ 20 uA at 2 uA per fin
Nsink vbp iref vss vss nmos_lvt nfin=10 asej=9.18e-15 adej=9.18e-15 psej=6.08e-07 pdej=6.08e-07 $ copies iref into the pmos diode
Npdiode vbp vbp vdd vdd pmos_lvt nfin=10 asej=9.18e-15 adej=9.18e-15 psej=6.08e-07 pdej=6.08e-07 $ 2 uA per fin, unit for the sources below

* stage 1 tail bias
Npsource1 vbn1 vbp vdd vdd pmos_lvt nfin=10 asej=9.18e-15 adej=9.18e-15 psej=6.08e-07 pdej=6.08e-07 $ 20 uA
Ndiode1 vbn1 vbn1 vss vss nmos_lvt nfin=10 asej=9.18e-15 adej=9.18e-15 psej=6.08e-07 pdej=6.08e-07 $ 2 uA per fin like the stage 1 tails

* stage 2 tail bias
Npsource2 vbn2 vbp vdd vdd pmos_lvt nfin=10 asej=9.18e-15 adej=9.18e-15 psej=6.08e-07 pdej=6.08e-07 $ 20 uA
Ndiode2 vbn2 vbn2 vss vss nmos_lvt nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07 $ 5 uA per fin like the stage 2 tails

* dac unit bias
Npsourcedac vbdac vbp vdd vdd pmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ 2 uA
Ndiodedac vbdac vbdac vss vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ fixed by the dac interface

Cw_vbp vbp vss {wire_ff*cap_scale*1f}
.ends
