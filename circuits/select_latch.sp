* select_latch
.subckt select_latch pp pn mp mn sel selb clk qp qn vdd vss

* clock foot
Nfoot foot clk vss vss nmos_slvt nfin=10 $ bottom of a three-high stack, widest device keeps it fast

* select, one device per tap sign so sel sees a single gate
Nsel plus_tail sel foot vss nmos_slvt nfin=8 $ sel settles a UI early, width only lowers the stack resistance
Nselb minus_tail selb foot vss nmos_slvt nfin=8 $ matches nsel

* decision pairs
Npp qn pp plus_tail vss nmos_slvt nfin=6 $ pulls qn past the 2-fin keeper within a few ps
Npn qp pn plus_tail vss nmos_slvt nfin=6 $ matches npp
Nmp qn mp minus_tail vss nmos_slvt nfin=6 $ matches npp
Nmn qp mn minus_tail vss nmos_slvt nfin=6 $ matches npp

* follower pull-ups
* An nmos follower lifts the rising output in the same stage as the falling one, because a pmos would
* need an inverted slicer output. It stops a threshold below vdd and the keeper finishes the swing.
Nselu plus_head sel vdd vss nmos_slvt nfin=8 $ holds plus_head near vdd less a threshold
Nselbu minus_head selb vdd vss nmos_slvt nfin=8 $ matches nselu
Nppu qp pp plus_head vss nmos_slvt nfin=6 $ lifts qp past half supply before the keeper flips
Npnu qn pn plus_head vss nmos_slvt nfin=6 $ matches nppu
Nmpu qp mp minus_head vss nmos_slvt nfin=6 $ matches nppu
Nmnu qn mn minus_head vss nmos_slvt nfin=6 $ matches nppu

* keeper
Npkp qp qn vdd vdd pmos_slvt nfin=2 $ finishes the rising swing and holds, small so the pull-down wins quickly
Nnkp qp qn vss vss nmos_slvt nfin=1 $ weak, the decision pairs do the pull-down
Npkn qn qp vdd vdd pmos_slvt nfin=2 $ mirror of npkp
Nnkn qn qp vss vss nmos_slvt nfin=1 $ mirror of nnkp

Cw_foot foot vss {wire_ff*cap_scale*1f}
Cw_plus_tail plus_tail vss {wire_ff*cap_scale*1f}
Cw_minus_tail minus_tail vss {wire_ff*cap_scale*1f}
Cw_plus_head plus_head vss {wire_ff*cap_scale*1f}
Cw_minus_head minus_head vss {wire_ff*cap_scale*1f}
.ends
