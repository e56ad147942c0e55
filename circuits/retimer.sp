* retimer
.subckt retimer d clk clkb q vdd vss

* input stage, open while clk is low
Nin_pd in_pu d vdd vdd pmos_lvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ lvt and two fins so the stored node follows within a few ps at 8 GHz
Nin_pck stored clk in_pu vdd pmos_lvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ same as the data device in its stack
Nin_nck stored clkb in_pd vss nmos_lvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ same as the data device in its stack
Nin_nd in_pd d vss vss nmos_lvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ four gate fins on qe, as many as the demux took before

* output
Nout_p q stored vdd vdd pmos_lvt nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07 $ eight fins of demux input plus wire
Nout_n q stored vss vss nmos_lvt nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07 $ eight fins of demux input plus wire

* keeper, holds while clk is high
Nkeep_pd keep_pu q vdd vdd pmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ keeper only holds the node
Nkeep_pck stored clkb keep_pu vdd pmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ keeper only holds the node
Nkeep_nck stored clk keep_pd vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ keeper only holds the node
Nkeep_nd keep_pd q vss vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ keeper only holds the node

Cw_in_pu in_pu vss {wire_ff*cap_scale*1f}
Cw_in_pd in_pd vss {wire_ff*cap_scale*1f}
Cw_stored stored vss {wire_ff*cap_scale*1f}
Cw_keep_pu keep_pu vss {wire_ff*cap_scale*1f}
Cw_keep_pd keep_pd vss {wire_ff*cap_scale*1f}
.ends
