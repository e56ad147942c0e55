* ctle_stage1 stand-in: linear peaking with a 2.5 GHz zero, 10 GHz poles, peak gain 2
.subckt ctle_stage1 inp inn outp outn vbn vdd vss
Ein x vss inp inn 1
Rz x y 2.3k
Cz x y 27.7f
Rd y vss 1k
Bp op vss V=0.55+v(y)
Bn on vss V=0.55-v(y)
Rop op outp 1k
Ron on outn 1k
Cop outp vss 16f
Con outn vss 16f
.ends ctle_stage1
