* clock_buffer
.subckt clock_buffer ckp ckn ck ckb vdd vss

* input inverters
Npa ckp_inv ckp vdd vdd pmos_lvt nfin=3 $ fanout of about 3 into the output inverter
Nna ckp_inv ckp vss vss nmos_lvt nfin=3 $ matches the pmos so the crossing stays near vdd/2
Npb ckn_inv ckn vdd vdd pmos_lvt nfin=3 $ mirror of the ckp side
Nnb ckn_inv ckn vss vss nmos_lvt nfin=3 $ mirror of the ckp side

* cross-coupled alignment
Npx1 ckn_inv ckp_inv vdd vdd pmos_lvt nfin=1 $ weak against the 3-fin input inverters
Nnx1 ckn_inv ckp_inv vss vss nmos_lvt nfin=1 $ weak against the 3-fin input inverters
Npx2 ckp_inv ckn_inv vdd vdd pmos_lvt nfin=1 $ weak against the 3-fin input inverters
Nnx2 ckp_inv ckn_inv vss vss nmos_lvt nfin=1 $ weak against the 3-fin input inverters

* output drivers
Npc ck ckp_inv vdd vdd pmos_lvt nfin=8 $ about 56 fins of load, fanout near 3.5
Nnc ck ckp_inv vss vss nmos_lvt nfin=8 $ about 56 fins of load, fanout near 3.5
Npd ckb ckn_inv vdd vdd pmos_lvt nfin=8 $ mirror of the ck driver
Nnd ckb ckn_inv vss vss nmos_lvt nfin=8 $ mirror of the ck driver

Cw_ckp_inv ckp_inv vss {wire_ff*cap_scale*1f}
Cw_ckn_inv ckn_inv vss {wire_ff*cap_scale*1f}
.ends
