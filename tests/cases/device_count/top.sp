* two pairs and three devices of its own
.subckt top a b vdd vss
X1 a b vdd vss pair
X2 b a vdd vss pair
N1 a b vss vss nmos_lvt nfin=1
N2 b a vss vss nmos_lvt nfin=1
N3 a a vdd vdd pmos_lvt nfin=1
Cw_a a vss 1f
.ends
.subckt orphan a vss
X1 a vss absent
.ends
