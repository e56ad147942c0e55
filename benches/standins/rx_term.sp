* rx_term stand-in: pads and termination, no calibration short
.subckt rx_term padp padn cal_short vdd vss
Cpp padp vss 150f
Cpn padn vss 150f
Rp padp ctr 50
Rn padn ctr 50
Cc ctr vss 1p
.ends rx_term
