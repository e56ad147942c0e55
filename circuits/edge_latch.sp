* edge_latch
.subckt edge_latch d dn clk q vdd vss

* clock foot
Nfoot foot clk vss vss nmos_slvt nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07 $ two-high stack against the select latch's three, so two fins fewer keep the same pull-down

* decision pair
Nd qn d foot vss nmos_slvt nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07 $ as the select latch's pairs, so the edge slicer sees the data slicers' load
Ndn q dn foot vss nmos_slvt nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07 $ matches nd

* follower pull-ups
* As in the select latch, an nmos follower lifts the rising output in the same stage as the
* falling one. It stops a threshold below vdd and the keeper finishes the swing.
Ndu vdd d q vss nmos_slvt nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07 $ lifts q past half supply before the keeper flips, and gives d the same gate load as the select latch
Ndnu vdd dn qn vss nmos_slvt nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07 $ matches ndu

* keeper
Npkq q qn vdd vdd pmos_slvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ finishes the rising swing and holds, small so the pull-down wins quickly
Nnkq q qn vss vss nmos_slvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ weak, the decision pair does the pull-down
Npkn qn q vdd vdd pmos_slvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ mirror of npkq
Nnkn qn q vss vss nmos_slvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ mirror of nnkq

* clock load
* cke carries about 55 gate fins fewer than ck, which put the edge clock buffer 1.7 ps ahead of
* the data clock buffer at tt. We make up the difference on the latch's clock pin, so both buffers
* see one load and the interpolators alone set the data-to-edge spacing.
Nload_n vss clk vss vss nmos_slvt nfin=26 asej=2.387e-14 adej=2.387e-14 psej=1.47e-06 pdej=1.47e-06 $ gate load only, half of the missing fins
Nload_p vdd clk vdd vdd pmos_slvt nfin=26 asej=2.387e-14 adej=2.387e-14 psej=1.47e-06 pdej=1.47e-06 $ gate load only, the other half

Cw_foot foot vss {wire_ff*cap_scale*1f}
Cw_qn qn vss {wire_ff*cap_scale*1f}
.ends
