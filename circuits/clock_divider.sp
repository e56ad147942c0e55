* clock_divider
.subckt clock_divider ck ckb rstb ck4 ck4b ck2 ck2b vdd vss
* Both flip-flops run on ck. ck2 turns on the ck edge where the half-rate flop falls, about 28 ps ahead of
* ck4 at tt because ck4 goes through a delay line. The reset is synchronous, so ck must run while rstb is low.

* half-rate master, clocked nand with reset
Nhalf_pd half_mu half_sb vdd vdd pmos_lvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ 62 ps to settle at 8 GHz, two fins is ample
Nhalf_pr half_mu rstb vdd vdd pmos_lvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ matches nhalf_pd
Nhalf_pck half_m ck half_mu vdd pmos_lvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ same as the data devices in its stack
Nhalf_nck half_m ckb half_md vss nmos_lvt nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07 $ three-high stack, one fin wider than the pmos side
Nhalf_nd half_md half_sb half_mr vss nmos_lvt nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07 $ matches nhalf_nck
Nhalf_nr half_mr rstb vss vss nmos_lvt nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07 $ matches nhalf_nck
Nhalf_pinv half_mb half_m vdd vdd pmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ drives only the slave and keeper
Nhalf_ninv half_mb half_m vss vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ drives only the slave and keeper
Nhalf_pkf half_mk half_mb vdd vdd pmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ keeper only holds the node
Nhalf_pkc half_m ckb half_mk vdd pmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ keeper only holds the node
Nhalf_nkc half_m ck half_mj vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ keeper only holds the node
Nhalf_nkf half_mj half_mb vss vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ keeper only holds the node

* half-rate slave, both polarities written at once
Nhalf_psp half_su half_m vdd vdd pmos_lvt nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07 $ sets the edge of ck4, drives the buffer and the mux gates
Nhalf_psc half_s ckb half_su vdd pmos_lvt nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07 $ same as nhalf_psp
Nhalf_nsc half_s ck half_sd vss nmos_lvt nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07 $ same as nhalf_psp
Nhalf_nsp half_sd half_m vss vss nmos_lvt nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07 $ same as nhalf_psp
Nhalf_pbp half_bu half_mb vdd vdd pmos_lvt nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07 $ mirror of nhalf_psp so ck4 and ck4b line up
Nhalf_pbc half_sb ckb half_bu vdd pmos_lvt nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07 $ mirror of nhalf_psc
Nhalf_nbc half_sb ck half_bd vss nmos_lvt nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07 $ mirror of nhalf_nsc
Nhalf_nbp half_bd half_mb vss vss nmos_lvt nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07 $ mirror of nhalf_nsp
Nhalf_pks half_sk half_sb vdd vdd pmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ keeper only holds the node
Nhalf_pkcs half_s ck half_sk vdd pmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ keeper only holds the node
Nhalf_nkcs half_s ckb half_sj vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ keeper only holds the node
Nhalf_nks half_sj half_sb vss vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ keeper only holds the node
Nhalf_pkb half_bk half_s vdd vdd pmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ keeper only holds the node
Nhalf_pkcb half_sb ck half_bk vdd pmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ keeper only holds the node
Nhalf_nkcb half_sb ckb half_bj vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ keeper only holds the node
Nhalf_nkb half_bj half_s vss vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ keeper only holds the node

* quarter-rate toggle while the half-rate flop is high
Nmux_nt quarter_d half_s quarter_sb vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ drives only the master gates
Nmux_pt quarter_d half_sb quarter_sb vdd pmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ drives only the master gates
Nmux_nh quarter_d half_sb quarter_s vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ drives only the master gates
Nmux_ph quarter_d half_s quarter_s vdd pmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ drives only the master gates

* quarter-rate master, clocked nand with reset
Nquarter_pd quarter_mu quarter_d vdd vdd pmos_lvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ same as the half-rate master
Nquarter_pr quarter_mu rstb vdd vdd pmos_lvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ same as the half-rate master
Nquarter_pck quarter_m ck quarter_mu vdd pmos_lvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ same as the half-rate master
Nquarter_nck quarter_m ckb quarter_md vss nmos_lvt nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07 $ same as the half-rate master
Nquarter_nd quarter_md quarter_d quarter_mr vss nmos_lvt nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07 $ same as the half-rate master
Nquarter_nr quarter_mr rstb vss vss nmos_lvt nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07 $ same as the half-rate master
Nquarter_pinv quarter_mb quarter_m vdd vdd pmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ drives only the slave and keeper
Nquarter_ninv quarter_mb quarter_m vss vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ drives only the slave and keeper
Nquarter_pkf quarter_mk quarter_mb vdd vdd pmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ keeper only holds the node
Nquarter_pkc quarter_m ckb quarter_mk vdd pmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ keeper only holds the node
Nquarter_nkc quarter_m ck quarter_mj vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ keeper only holds the node
Nquarter_nkf quarter_mj quarter_mb vss vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ keeper only holds the node

* quarter-rate slave
Nquarter_psp quarter_su quarter_m vdd vdd pmos_lvt nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07 $ same as the half-rate slave
Nquarter_psc quarter_s ckb quarter_su vdd pmos_lvt nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07 $ same as nquarter_psp
Nquarter_nsc quarter_s ck quarter_sd vss nmos_lvt nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07 $ same as nquarter_psp
Nquarter_nsp quarter_sd quarter_m vss vss nmos_lvt nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07 $ same as nquarter_psp
Nquarter_pbp quarter_bu quarter_mb vdd vdd pmos_lvt nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07 $ mirror of nquarter_psp
Nquarter_pbc quarter_sb ckb quarter_bu vdd pmos_lvt nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07 $ mirror of nquarter_psc
Nquarter_nbc quarter_sb ck quarter_bd vss nmos_lvt nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07 $ mirror of nquarter_nsc
Nquarter_nbp quarter_bd quarter_mb vss vss nmos_lvt nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07 $ mirror of nquarter_nsp
Nquarter_pks quarter_sk quarter_sb vdd vdd pmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ keeper only holds the node
Nquarter_pkcs quarter_s ck quarter_sk vdd pmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ keeper only holds the node
Nquarter_nkcs quarter_s ckb quarter_sj vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ keeper only holds the node
Nquarter_nks quarter_sj quarter_sb vss vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ keeper only holds the node
Nquarter_pkb quarter_bk quarter_s vdd vdd pmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ keeper only holds the node
Nquarter_pkcb quarter_sb ck quarter_bk vdd pmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ keeper only holds the node
Nquarter_nkcb quarter_sb ckb quarter_bj vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ keeper only holds the node
Nquarter_nkb quarter_bj quarter_s vss vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ keeper only holds the node

* ck4 delay line
* Six extra inverters put the first demux stage's sampling instant near the middle of the window that the
* even and odd streams share. The demux latches decide 15 to 28 ps before the 50 % crossing of ck4, so ck4
* lands about 45 ps after ck at tt.
Nd4_1_p ck4_first half_sb vdd vdd pmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ one fin gives the most delay per stage and loads the slave lightly
Nd4_1_n ck4_first half_sb vss vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ one fin gives the most delay per stage and loads the slave lightly
Nd4_2_p ck4_second ck4_first vdd vdd pmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ one fin gives the most delay per stage
Nd4_2_n ck4_second ck4_first vss vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ one fin gives the most delay per stage
Nd4_3_p ck4_third ck4_second vdd vdd pmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ one fin gives the most delay per stage
Nd4_3_n ck4_third ck4_second vss vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ one fin gives the most delay per stage
Nd4_4_p ck4_fourth ck4_third vdd vdd pmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ one fin gives the most delay per stage
Nd4_4_n ck4_fourth ck4_third vss vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ one fin gives the most delay per stage
Nd4_5_p ck4_fifth ck4_fourth vdd vdd pmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ one fin gives the most delay per stage
Nd4_5_n ck4_fifth ck4_fourth vss vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ one fin gives the most delay per stage
Nd4_6_p ck4_pre ck4_fifth vdd vdd pmos_lvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ fanout of about 2 into the driver
Nd4_6_n ck4_pre ck4_fifth vss vss nmos_lvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ fanout of about 2 into the driver
Nd4b_1_p ck4b_first half_s vdd vdd pmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ mirror of nd4_1_p
Nd4b_1_n ck4b_first half_s vss vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ mirror of nd4_1_n
Nd4b_2_p ck4b_second ck4b_first vdd vdd pmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ mirror of nd4_2_p
Nd4b_2_n ck4b_second ck4b_first vss vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ mirror of nd4_2_n
Nd4b_3_p ck4b_third ck4b_second vdd vdd pmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ mirror of nd4_3_p
Nd4b_3_n ck4b_third ck4b_second vss vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ mirror of nd4_3_n
Nd4b_4_p ck4b_fourth ck4b_third vdd vdd pmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ mirror of nd4_4_p
Nd4b_4_n ck4b_fourth ck4b_third vss vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ mirror of nd4_4_n
Nd4b_5_p ck4b_fifth ck4b_fourth vdd vdd pmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ mirror of nd4_5_p
Nd4b_5_n ck4b_fifth ck4b_fourth vss vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ mirror of nd4_5_n
Nd4b_6_p ck4b_pre ck4b_fifth vdd vdd pmos_lvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ mirror of nd4_6_p
Nd4b_6_n ck4b_pre ck4b_fifth vss vss nmos_lvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ mirror of nd4_6_n

* output drivers
Nck4_p ck4 ck4_pre vdd vdd pmos_lvt nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07 $ about 30 fins of demux clock pins plus wire
Nck4_n ck4 ck4_pre vss vss nmos_lvt nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07 $ about 30 fins of demux clock pins plus wire
Nck4b_p ck4b ck4b_pre vdd vdd pmos_lvt nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07 $ mirror of nck4_p
Nck4b_n ck4b ck4b_pre vss vss nmos_lvt nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07 $ mirror of nck4_n
Nck2_p ck2 quarter_sb vdd vdd pmos_lvt nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07 $ about 60 fins of demux clock pins, wire and the logic
Nck2_n ck2 quarter_sb vss vss nmos_lvt nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07 $ about 60 fins of demux clock pins, wire and the logic
Nck2b_p ck2b quarter_s vdd vdd pmos_lvt nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07 $ mirror of nck2_p
Nck2b_n ck2b quarter_s vss vss nmos_lvt nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07 $ mirror of nck2_n

Cw_half_bd half_bd vss {wire_ff*cap_scale*1f}
Cw_half_bj half_bj vss {wire_ff*cap_scale*1f}
Cw_half_bk half_bk vss {wire_ff*cap_scale*1f}
Cw_half_bu half_bu vss {wire_ff*cap_scale*1f}
Cw_half_m half_m vss {wire_ff*cap_scale*1f}
Cw_half_mb half_mb vss {wire_ff*cap_scale*1f}
Cw_half_md half_md vss {wire_ff*cap_scale*1f}
Cw_half_mj half_mj vss {wire_ff*cap_scale*1f}
Cw_half_mk half_mk vss {wire_ff*cap_scale*1f}
Cw_half_mr half_mr vss {wire_ff*cap_scale*1f}
Cw_half_mu half_mu vss {wire_ff*cap_scale*1f}
Cw_half_s half_s vss {wire_ff*cap_scale*1f}
Cw_half_sb half_sb vss {wire_ff*cap_scale*1f}
Cw_half_sd half_sd vss {wire_ff*cap_scale*1f}
Cw_half_sj half_sj vss {wire_ff*cap_scale*1f}
Cw_half_sk half_sk vss {wire_ff*cap_scale*1f}
Cw_half_su half_su vss {wire_ff*cap_scale*1f}
Cw_quarter_bd quarter_bd vss {wire_ff*cap_scale*1f}
Cw_quarter_bj quarter_bj vss {wire_ff*cap_scale*1f}
Cw_quarter_bk quarter_bk vss {wire_ff*cap_scale*1f}
Cw_quarter_bu quarter_bu vss {wire_ff*cap_scale*1f}
Cw_quarter_d quarter_d vss {wire_ff*cap_scale*1f}
Cw_quarter_m quarter_m vss {wire_ff*cap_scale*1f}
Cw_quarter_mb quarter_mb vss {wire_ff*cap_scale*1f}
Cw_quarter_md quarter_md vss {wire_ff*cap_scale*1f}
Cw_quarter_mj quarter_mj vss {wire_ff*cap_scale*1f}
Cw_quarter_mk quarter_mk vss {wire_ff*cap_scale*1f}
Cw_quarter_mr quarter_mr vss {wire_ff*cap_scale*1f}
Cw_quarter_mu quarter_mu vss {wire_ff*cap_scale*1f}
Cw_quarter_s quarter_s vss {wire_ff*cap_scale*1f}
Cw_quarter_sb quarter_sb vss {wire_ff*cap_scale*1f}
Cw_quarter_sd quarter_sd vss {wire_ff*cap_scale*1f}
Cw_quarter_sj quarter_sj vss {wire_ff*cap_scale*1f}
Cw_quarter_sk quarter_sk vss {wire_ff*cap_scale*1f}
Cw_quarter_su quarter_su vss {wire_ff*cap_scale*1f}
Cw_ck4_first ck4_first vss {wire_ff*cap_scale*1f}
Cw_ck4_pre ck4_pre vss {wire_ff*cap_scale*1f}
Cw_ck4b_first ck4b_first vss {wire_ff*cap_scale*1f}
Cw_ck4b_pre ck4b_pre vss {wire_ff*cap_scale*1f}
Cw_ck4_second ck4_second vss {wire_ff*cap_scale*1f}
Cw_ck4_third ck4_third vss {wire_ff*cap_scale*1f}
Cw_ck4b_second ck4b_second vss {wire_ff*cap_scale*1f}
Cw_ck4b_third ck4b_third vss {wire_ff*cap_scale*1f}
Cw_ck4_fourth ck4_fourth vss {wire_ff*cap_scale*1f}
Cw_ck4_fifth ck4_fifth vss {wire_ff*cap_scale*1f}
Cw_ck4b_fourth ck4b_fourth vss {wire_ff*cap_scale*1f}
Cw_ck4b_fifth ck4b_fifth vss {wire_ff*cap_scale*1f}
.ends
