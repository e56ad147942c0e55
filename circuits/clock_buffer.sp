* clock_buffer
.subckt clock_buffer ckp ckn ck ckb vdd vss

* input inverters
Npa ckp_inv ckp vdd vdd pmos_lvt nfin=9 $ one fin over the nmos so rise and fall delays match through both stages
Nna ckp_inv ckp vss vss nmos_lvt nfin=8 $ fanout near 3 into the output gates and the pair, keeps the 50 ohm pin near 1 fF
Npb ckn_inv ckn vdd vdd pmos_lvt nfin=9 $ mirror of npa
Nnb ckn_inv ckn vss vss nmos_lvt nfin=8 $ mirror of nna

* cross-coupled pair
Npx1 ckn_inv ckp_inv vdd vdd pmos_lvt nfin=6 $ cuts a 2 ps input skew to about 0.6 ps, wider slows the input stage
Nnx1 ckn_inv ckp_inv vss vss nmos_lvt nfin=6 $ below the 8-fin input devices so the pair never holds its state
Npx2 ckp_inv ckn_inv vdd vdd pmos_lvt nfin=6 $ mirror of npx1
Nnx2 ckp_inv ckn_inv vss vss nmos_lvt nfin=6 $ mirror of nnx1

* output drivers
Npc ck ckp_inv vdd vdd pmos_lvt nfin=22 $ about 80 fins of clock pins with a rising edge near 8 ps at ss and 105 C
Nnc ck ckp_inv vss vss nmos_lvt nfin=22 $ same as npc, the input stage sets the duty balance
Npd ckb ckn_inv vdd vdd pmos_lvt nfin=22 $ mirror of npc
Nnd ckb ckn_inv vss vss nmos_lvt nfin=22 $ mirror of nnc

Cw_ckp_inv ckp_inv vss {wire_ff*cap_scale*1f}
Cw_ckn_inv ckn_inv vss {wire_ff*cap_scale*1f}
.ends
