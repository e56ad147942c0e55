* select_latch
.subckt select_latch pp pn mp mn sel selb clk qp qn vdd vss

* clock foot
Nfoot foot clk vss vss nmos_slvt nfin=10 asej=9.18e-15 adej=9.18e-15 psej=6.08e-07 pdej=6.08e-07 $ bottom of a three-high stack, widest device keeps it fast

* select, one device per tap sign so sel sees a single gate
Nsel plus_tail sel foot vss nmos_slvt nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07 $ sel settles a UI early, width only lowers the stack resistance
Nselb minus_tail selb foot vss nmos_slvt nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07 $ matches nsel

* decision pairs
Npp qn pp plus_tail vss nmos_slvt nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07 $ pulls qn past the 2-fin keeper within a few ps
Npn qp pn plus_tail vss nmos_slvt nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07 $ matches npp
Nmp qn mp minus_tail vss nmos_slvt nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07 $ matches npp
Nmn qp mn minus_tail vss nmos_slvt nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07 $ matches npp

* follower pull-ups
* An nmos follower lifts the rising output in the same stage as the falling one, because a pmos would
* need an inverted slicer output. It stops a threshold below vdd and the keeper finishes the swing.
Nselu plus_head sel vdd vss nmos_slvt nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07 $ holds plus_head near vdd less a threshold
Nselbu minus_head selb vdd vss nmos_slvt nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07 $ matches nselu
Nppu qp pp plus_head vss nmos_slvt nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07 $ lifts qp past half supply before the keeper flips
Npnu qn pn plus_head vss nmos_slvt nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07 $ matches nppu
Nmpu qp mp minus_head vss nmos_slvt nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07 $ matches nppu
Nmnu qn mn minus_head vss nmos_slvt nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07 $ matches nppu

* keeper
Npkp qp qn vdd vdd pmos_slvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ finishes the rising swing and holds, small so the pull-down wins quickly
Nnkp qp qn vss vss nmos_slvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ weak, the decision pairs do the pull-down
Npkn qn qp vdd vdd pmos_slvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ mirror of npkp
Nnkn qn qp vss vss nmos_slvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ mirror of nnkp

Cw_foot foot vss {wire_ff*cap_scale*1f}
Cw_plus_tail plus_tail vss {wire_ff*cap_scale*1f}
Cw_minus_tail minus_tail vss {wire_ff*cap_scale*1f}
Cw_plus_head plus_head vss {wire_ff*cap_scale*1f}
Cw_minus_head minus_head vss {wire_ff*cap_scale*1f}
.ends
