* demux_1to2
.subckt demux_1to2 d ckdiv ckdivb q0 q1 vdd vss
* q0 is d at the falling edge of ckdiv and q1 is d at the next rising edge, both shown from that rising edge for one period
* The latches are dynamic. No clock leaves a node floating for more than half a 2 GHz period, and
* the keepers' four devices a latch went for the slice's device budget.

* later bit, closes on the rising edge
Nlate_pin late_pu d vdd vdd pmos_lvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ lvt and two fins sample 15 to 24 ps before the clock at tt, against about 30 ps with one rvt fin
Nlate_pck late_n ckdiv late_pu vdd pmos_lvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ same as the data device in its stack
Nlate_nck late_n ckdivb late_pd vss nmos_lvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ same as the data device in its stack
Nlate_nin late_pd d vss vss nmos_lvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ lvt and two fins sample 15 to 24 ps before the clock at tt, against about 30 ps with one rvt fin
Nlate_pout late late_n vdd vdd pmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ drives one latch
Nlate_nout late late_n vss vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ drives one latch

* q1 output, opens on the rising edge
Nout1_pin out1_pu late vdd vdd pmos_lvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ lvt and two fins, the odd stream's output has 125 ps to reach the next stage's sample
Nout1_pck q1_n ckdivb out1_pu vdd pmos_lvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ same as the data device in its stack
Nout1_nck q1_n ckdiv out1_pd vss nmos_lvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ same as the data device in its stack
Nout1_nin out1_pd late vss vss nmos_lvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ lvt and two fins, the odd stream's output has 125 ps to reach the next stage's sample
Nout1_pout q1 q1_n vdd vdd pmos_lvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ drives the next stage and wire
Nout1_nout q1 q1_n vss vss nmos_lvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ drives the next stage and wire

* earlier bit, closes on the falling edge
Nearly_pin early_pu d vdd vdd pmos_lvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ lvt and two fins sample 15 to 24 ps before the clock at tt, against about 30 ps with one rvt fin
Nearly_pck early_n ckdivb early_pu vdd pmos_lvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ same as the data device in its stack
Nearly_nck early_n ckdiv early_pd vss nmos_lvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ same as the data device in its stack
Nearly_nin early_pd d vss vss nmos_lvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ lvt and two fins sample 15 to 24 ps before the clock at tt, against about 30 ps with one rvt fin
Nearly_pout early early_n vdd vdd pmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ drives one latch
Nearly_nout early early_n vss vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ drives one latch

* hold the earlier bit over the rising edge
Nhold_pin hold_pu early vdd vdd pmos_rvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ input holds during the low phase
Nhold_pck hold_n ckdiv hold_pu vdd pmos_rvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ same as the data device in its stack
Nhold_nck hold_n ckdivb hold_pd vss nmos_rvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ same as the data device in its stack
Nhold_nin hold_pd early vss vss nmos_rvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ input holds during the low phase
Nhold_pout hold hold_n vdd vdd pmos_rvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ drives one latch
Nhold_nout hold hold_n vss vss nmos_rvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ drives one latch

* q0 output, opens on the rising edge
Nout0_pin out0_pu hold vdd vdd pmos_lvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ lvt and two fins, the odd stream's output has 125 ps to reach the next stage's sample
Nout0_pck q0_n ckdivb out0_pu vdd pmos_lvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ same as the data device in its stack
Nout0_nck q0_n ckdiv out0_pd vss nmos_lvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ same as the data device in its stack
Nout0_nin out0_pd hold vss vss nmos_lvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ lvt and two fins, the odd stream's output has 125 ps to reach the next stage's sample
Nout0_pout q0 q0_n vdd vdd pmos_lvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ drives the next stage and wire
Nout0_nout q0 q0_n vss vss nmos_lvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ drives the next stage and wire

Cw_late_pu late_pu vss {wire_ff*cap_scale*1f}
Cw_late_pd late_pd vss {wire_ff*cap_scale*1f}
Cw_late_n late_n vss {wire_ff*cap_scale*1f}
Cw_late late vss {wire_ff*cap_scale*1f}
Cw_out1_pu out1_pu vss {wire_ff*cap_scale*1f}
Cw_out1_pd out1_pd vss {wire_ff*cap_scale*1f}
Cw_q1_n q1_n vss {wire_ff*cap_scale*1f}
Cw_early_pu early_pu vss {wire_ff*cap_scale*1f}
Cw_early_pd early_pd vss {wire_ff*cap_scale*1f}
Cw_early_n early_n vss {wire_ff*cap_scale*1f}
Cw_early early vss {wire_ff*cap_scale*1f}
Cw_hold_pu hold_pu vss {wire_ff*cap_scale*1f}
Cw_hold_pd hold_pd vss {wire_ff*cap_scale*1f}
Cw_hold_n hold_n vss {wire_ff*cap_scale*1f}
Cw_hold hold vss {wire_ff*cap_scale*1f}
Cw_out0_pu out0_pu vss {wire_ff*cap_scale*1f}
Cw_out0_pd out0_pd vss {wire_ff*cap_scale*1f}
Cw_q0_n q0_n vss {wire_ff*cap_scale*1f}
.ends
