* bias_gen stand-in
.subckt bias_gen iref vbn1 vbn2 vbdac vdd vss
Rref iref vss 15k
Vb1 vbn1 vss 0.35
Vb2 vbn2 vss 0.35
Vbd vbdac vss 0.3
.ends bias_gen
