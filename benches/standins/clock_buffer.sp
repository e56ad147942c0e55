* clock_buffer stand-in: ideal limiter with a 6 ps output pole
.subckt clock_buffer ckp ckn ck ckb vdd vss
Bp cp vss V=0.7*(0.5+0.5*tanh(30*(v(ckp)-v(ckn))))
Bn cn vss V=0.7*(0.5-0.5*tanh(30*(v(ckp)-v(ckn))))
Rp cp ck 100
Rn cn ckb 100
Cp ck vss 10f
Cn ckb vss 10f
.ends clock_buffer
