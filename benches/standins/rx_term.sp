* rx_term stand-in: pads and termination wired straight to the outputs, no calibration switches
.subckt rx_term padp padn outp outn cal_short vdd vss
Cpp padp vss 150f
Cpn padn vss 150f
Rp padp ctr 50
Rn padn ctr 50
Cc ctr vss 1p
Vthroughp padp outp 0
Vthroughn padn outn 0
.ends rx_term
