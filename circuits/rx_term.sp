* rx_term probe
.subckt rx_term padp padn cal_short vdd vss
R1 padp ctr {50*res_scale}
R2 padn ctr {50*res_scale}
C1 ctr vss {1p*cap_scale}
Nn1 padp cal_short padn vss nmos_rvt nfin=4
.ends
