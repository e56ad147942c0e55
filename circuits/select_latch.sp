* select_latch
.subckt select_latch pp pn mp mn sel selb clk qp qn vdd vss

* set trees pull qn low
Nsetp qn pp set_plus vss nmos_slvt nfin=6 $ late input on top, wide enough to flip the keeper in a few ps
Nsetps set_plus sel foot vss nmos_slvt nfin=6 $ matches nsetp in the three-high stack
Nsetm qn mp set_minus vss nmos_slvt nfin=6 $ matches nsetp
Nsetms set_minus selb foot vss nmos_slvt nfin=6 $ matches nsetps

* reset trees pull qp low
Nrstp qp pn reset_plus vss nmos_slvt nfin=6 $ mirror of nsetp
Nrstps reset_plus sel foot vss nmos_slvt nfin=6 $ mirror of nsetps
Nrstm qp mn reset_minus vss nmos_slvt nfin=6 $ mirror of nsetm
Nrstms reset_minus selb foot vss nmos_slvt nfin=6 $ mirror of nsetms

* clock foot shared by all four branches
Nfoot foot clk vss vss nmos_slvt nfin=8 $ carries one branch at a time, wider to keep the stack fast

* keeper
Npkp qp qn vdd vdd pmos_lvt nfin=2 $ pulls qp up once qn falls, drives the sel pins and demux
Nnkp qp qn vss vss nmos_lvt nfin=1 $ weak, the reset tree does the pull-down
Npkn qn qp vdd vdd pmos_lvt nfin=2 $ mirror of npkp
Nnkn qn qp vss vss nmos_lvt nfin=1 $ mirror of nnkp

Cw_set_plus set_plus vss {wire_ff*cap_scale*1f}
Cw_set_minus set_minus vss {wire_ff*cap_scale*1f}
Cw_reset_plus reset_plus vss {wire_ff*cap_scale*1f}
Cw_reset_minus reset_minus vss {wire_ff*cap_scale*1f}
Cw_foot foot vss {wire_ff*cap_scale*1f}
.ends
