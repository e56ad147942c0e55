* demux_1to2
.subckt demux_1to2 d ckdiv ckdivb q0 q1 vdd vss
* q0 is d at the falling edge of ckdiv and q1 is d at the next rising edge, both shown from that rising edge for one period

* later bit, closes on the rising edge
Nlate_pin late_pu d vdd vdd pmos_rvt nfin=1 $ one fin keeps the load on the select latch small
Nlate_pck late_n ckdiv late_pu vdd pmos_rvt nfin=1 $ same as the data device in its stack
Nlate_nck late_n ckdivb late_pd vss nmos_rvt nfin=1 $ same as the data device in its stack
Nlate_nin late_pd d vss vss nmos_rvt nfin=1 $ one fin keeps the load on the select latch small
Nlate_pout late late_n vdd vdd pmos_rvt nfin=1 $ drives one latch
Nlate_nout late late_n vss vss nmos_rvt nfin=1 $ drives one latch
Nlate_pfb late_fu late vdd vdd pmos_rvt nfin=1 $ keeper only holds the node
Nlate_pfck late_n ckdivb late_fu vdd pmos_rvt nfin=1 $ keeper only holds the node
Nlate_nfck late_n ckdiv late_fd vss nmos_rvt nfin=1 $ keeper only holds the node
Nlate_nfb late_fd late vss vss nmos_rvt nfin=1 $ keeper only holds the node

* q1 out, opens on the rising edge
Nrise_pin rise_pu late vdd vdd pmos_rvt nfin=1 $ input holds during the high phase
Nrise_pck q1_n ckdivb rise_pu vdd pmos_rvt nfin=1 $ same as the data device in its stack
Nrise_nck q1_n ckdiv rise_pd vss nmos_rvt nfin=1 $ same as the data device in its stack
Nrise_nin rise_pd late vss vss nmos_rvt nfin=1 $ input holds during the high phase
Nrise_pout q1 q1_n vdd vdd pmos_rvt nfin=2 $ drives the next stage and wire
Nrise_nout q1 q1_n vss vss nmos_rvt nfin=2 $ drives the next stage and wire
Nrise_pfb rise_fu q1 vdd vdd pmos_rvt nfin=1 $ keeper only holds the node
Nrise_pfck q1_n ckdiv rise_fu vdd pmos_rvt nfin=1 $ keeper only holds the node
Nrise_nfck q1_n ckdivb rise_fd vss nmos_rvt nfin=1 $ keeper only holds the node
Nrise_nfb rise_fd q1 vss vss nmos_rvt nfin=1 $ keeper only holds the node

* earlier bit, closes on the falling edge
Nearly_pin early_pu d vdd vdd pmos_rvt nfin=1 $ one fin keeps the load on the select latch small
Nearly_pck early_n ckdivb early_pu vdd pmos_rvt nfin=1 $ same as the data device in its stack
Nearly_nck early_n ckdiv early_pd vss nmos_rvt nfin=1 $ same as the data device in its stack
Nearly_nin early_pd d vss vss nmos_rvt nfin=1 $ one fin keeps the load on the select latch small
Nearly_pout early early_n vdd vdd pmos_rvt nfin=1 $ drives one latch
Nearly_nout early early_n vss vss nmos_rvt nfin=1 $ drives one latch
Nearly_pfb early_fu early vdd vdd pmos_rvt nfin=1 $ keeper only holds the node
Nearly_pfck early_n ckdiv early_fu vdd pmos_rvt nfin=1 $ keeper only holds the node
Nearly_nfck early_n ckdivb early_fd vss nmos_rvt nfin=1 $ keeper only holds the node
Nearly_nfb early_fd early vss vss nmos_rvt nfin=1 $ keeper only holds the node

* hold the earlier bit over the rising edge
Nhold_pin hold_pu early vdd vdd pmos_rvt nfin=1 $ input holds during the low phase
Nhold_pck hold_n ckdiv hold_pu vdd pmos_rvt nfin=1 $ same as the data device in its stack
Nhold_nck hold_n ckdivb hold_pd vss nmos_rvt nfin=1 $ same as the data device in its stack
Nhold_nin hold_pd early vss vss nmos_rvt nfin=1 $ input holds during the low phase
Nhold_pout hold hold_n vdd vdd pmos_rvt nfin=1 $ drives one latch
Nhold_nout hold hold_n vss vss nmos_rvt nfin=1 $ drives one latch
Nhold_pfb hold_fu hold vdd vdd pmos_rvt nfin=1 $ keeper only holds the node
Nhold_pfck hold_n ckdivb hold_fu vdd pmos_rvt nfin=1 $ keeper only holds the node
Nhold_nfck hold_n ckdiv hold_fd vss nmos_rvt nfin=1 $ keeper only holds the node
Nhold_nfb hold_fd hold vss vss nmos_rvt nfin=1 $ keeper only holds the node

* q0 out, opens on the rising edge
Nfall_pin fall_pu hold vdd vdd pmos_rvt nfin=1 $ input holds during the high phase
Nfall_pck q0_n ckdivb fall_pu vdd pmos_rvt nfin=1 $ same as the data device in its stack
Nfall_nck q0_n ckdiv fall_pd vss nmos_rvt nfin=1 $ same as the data device in its stack
Nfall_nin fall_pd hold vss vss nmos_rvt nfin=1 $ input holds during the high phase
Nfall_pout q0 q0_n vdd vdd pmos_rvt nfin=2 $ drives the next stage and wire
Nfall_nout q0 q0_n vss vss nmos_rvt nfin=2 $ drives the next stage and wire
Nfall_pfb fall_fu q0 vdd vdd pmos_rvt nfin=1 $ keeper only holds the node
Nfall_pfck q0_n ckdiv fall_fu vdd pmos_rvt nfin=1 $ keeper only holds the node
Nfall_nfck q0_n ckdivb fall_fd vss nmos_rvt nfin=1 $ keeper only holds the node
Nfall_nfb fall_fd q0 vss vss nmos_rvt nfin=1 $ keeper only holds the node

Cw_late_pu late_pu vss {wire_ff*cap_scale*1f}
Cw_late_pd late_pd vss {wire_ff*cap_scale*1f}
Cw_late_fu late_fu vss {wire_ff*cap_scale*1f}
Cw_late_fd late_fd vss {wire_ff*cap_scale*1f}
Cw_late_n late_n vss {wire_ff*cap_scale*1f}
Cw_late late vss {wire_ff*cap_scale*1f}
Cw_rise_pu rise_pu vss {wire_ff*cap_scale*1f}
Cw_rise_pd rise_pd vss {wire_ff*cap_scale*1f}
Cw_rise_fu rise_fu vss {wire_ff*cap_scale*1f}
Cw_rise_fd rise_fd vss {wire_ff*cap_scale*1f}
Cw_q1_n q1_n vss {wire_ff*cap_scale*1f}
Cw_early_pu early_pu vss {wire_ff*cap_scale*1f}
Cw_early_pd early_pd vss {wire_ff*cap_scale*1f}
Cw_early_fu early_fu vss {wire_ff*cap_scale*1f}
Cw_early_fd early_fd vss {wire_ff*cap_scale*1f}
Cw_early_n early_n vss {wire_ff*cap_scale*1f}
Cw_early early vss {wire_ff*cap_scale*1f}
Cw_hold_pu hold_pu vss {wire_ff*cap_scale*1f}
Cw_hold_pd hold_pd vss {wire_ff*cap_scale*1f}
Cw_hold_fu hold_fu vss {wire_ff*cap_scale*1f}
Cw_hold_fd hold_fd vss {wire_ff*cap_scale*1f}
Cw_hold_n hold_n vss {wire_ff*cap_scale*1f}
Cw_hold hold vss {wire_ff*cap_scale*1f}
Cw_fall_pu fall_pu vss {wire_ff*cap_scale*1f}
Cw_fall_pd fall_pd vss {wire_ff*cap_scale*1f}
Cw_fall_fu fall_fu vss {wire_ff*cap_scale*1f}
Cw_fall_fd fall_fd vss {wire_ff*cap_scale*1f}
Cw_q0_n q0_n vss {wire_ff*cap_scale*1f}
.ends
