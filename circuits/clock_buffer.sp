* clock_buffer
.subckt clock_buffer ckp ckn ck ckb vdd vss

* input inverters
Npa ckp_inv ckp vdd vdd pmos_lvt nfin=9 asej=8.262e-15 adej=8.262e-15 psej=5.54e-07 pdej=5.54e-07 $ one fin over the nmos so rise and fall delays match through both stages
Nna ckp_inv ckp vss vss nmos_lvt nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07 $ fanout near 3 into the output gates and the pair, keeps the 50 ohm pin near 1 fF
Npb ckn_inv ckn vdd vdd pmos_lvt nfin=9 asej=8.262e-15 adej=8.262e-15 psej=5.54e-07 pdej=5.54e-07 $ mirror of npa
Nnb ckn_inv ckn vss vss nmos_lvt nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07 $ mirror of nna

* cross-coupled pair
Npx1 ckn_inv ckp_inv vdd vdd pmos_lvt nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07 $ cuts a 2 ps input skew to about 0.6 ps, wider slows the input stage
Nnx1 ckn_inv ckp_inv vss vss nmos_lvt nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07 $ below the 8-fin input devices so the pair never holds its state
Npx2 ckp_inv ckn_inv vdd vdd pmos_lvt nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07 $ mirror of npx1
Nnx2 ckp_inv ckn_inv vss vss nmos_lvt nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07 $ mirror of nnx1

* output drivers
Npc ck ckp_inv vdd vdd pmos_lvt nfin=22 asej=2.02e-14 adej=2.02e-14 psej=1.256e-06 pdej=1.256e-06 $ about 80 fins of clock pins with a rising edge near 8 ps at ss and 105 C
Nnc ck ckp_inv vss vss nmos_lvt nfin=22 asej=2.02e-14 adej=2.02e-14 psej=1.256e-06 pdej=1.256e-06 $ same as npc, the input stage sets the duty balance
Npd ckb ckn_inv vdd vdd pmos_lvt nfin=22 asej=2.02e-14 adej=2.02e-14 psej=1.256e-06 pdej=1.256e-06 $ mirror of npc
Nnd ckb ckn_inv vss vss nmos_lvt nfin=22 asej=2.02e-14 adej=2.02e-14 psej=1.256e-06 pdej=1.256e-06 $ mirror of nnc

Cw_ckp_inv ckp_inv vss {wire_ff*cap_scale*1f}
Cw_ckn_inv ckn_inv vss {wire_ff*cap_scale*1f}
.ends
