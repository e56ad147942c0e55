* clock_divider
.subckt clock_divider ck ckb rstb ck4e ck4eb ck4o ck4ob ck2 ck2b ck2_logic vdd vss
* Both flip-flops run on ck and ck4e turns on ck's rising edge. ck4o and ck2 are moved to the next falling
* edge of ck by latches that open while ck is low, so the odd stream's first demux stage and the second
* stages sample half a bit after their data leaves. ck2_logic is ck2 inverted and one ck period late, so the
* logic's falling-edge capture comes 2 UI after the demux launches a word, not 4 UI.
* The reset is synchronous, so ck must run while rstb is low.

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
Nhalf_psp half_su half_m vdd vdd pmos_lvt nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07 $ sets the edge of ck4e, drives its driver, the offset latch and the mux gates
Nhalf_psc half_s ckb half_su vdd pmos_lvt nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07 $ same as nhalf_psp
Nhalf_nsc half_s ck half_sd vss nmos_lvt nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07 $ same as nhalf_psp
Nhalf_nsp half_sd half_m vss vss nmos_lvt nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07 $ same as nhalf_psp
Nhalf_pbp half_bu half_mb vdd vdd pmos_lvt nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07 $ mirror of nhalf_psp so ck4e and ck4eb line up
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

* offset latches for ck4o and ck2, open while ck is low
* They close on ck's rising edge, when the flops they copy are about to change, so their hold rests on the
* flops' own clock-to-output delay. Both come from the same ck, so it tracks over corners.
Noff_pd off_pu half_s vdd vdd pmos_lvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ fanout of 2 into the ck4o driver
Noff_pck off_n ck off_pu vdd pmos_lvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ same as the data device in its stack
Noff_nck off_n ckb off_pd vss nmos_lvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ same as the data device in its stack
Noff_nd off_pd half_s vss vss nmos_lvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ fanout of 2 into the ck4o driver
Noff_pkd off_ku ck4o vdd vdd pmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ keeper only holds the node
Noff_pkc off_n ckb off_ku vdd pmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ keeper only holds the node
Noff_nkc off_n ck off_kd vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ keeper only holds the node
Noff_nkd off_kd ck4o vss vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ keeper only holds the node
Noffb_pd offb_pu half_sb vdd vdd pmos_lvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ mirror of noff_pd
Noffb_pck offb_n ck offb_pu vdd pmos_lvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ mirror of noff_pck
Noffb_nck offb_n ckb offb_pd vss nmos_lvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ mirror of noff_nck
Noffb_nd offb_pd half_sb vss vss nmos_lvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ mirror of noff_nd
Noffb_pkd offb_ku ck4ob vdd vdd pmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ keeper only holds the node
Noffb_pkc offb_n ckb offb_ku vdd pmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ keeper only holds the node
Noffb_nkc offb_n ck offb_kd vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ keeper only holds the node
Noffb_nkd offb_kd ck4ob vss vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ keeper only holds the node

Nq2_pd q2_pu quarter_s vdd vdd pmos_lvt nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07 $ fanout of 2 into the 6-fin ck2 driver
Nq2_pck q2_n ck q2_pu vdd pmos_lvt nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07 $ same as the data device in its stack
Nq2_nck q2_n ckb q2_pd vss nmos_lvt nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07 $ same as the data device in its stack
Nq2_nd q2_pd quarter_s vss vss nmos_lvt nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07 $ fanout of 2 into the 6-fin ck2 driver
Nq2_pkd q2_ku ck2 vdd vdd pmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ keeper only holds the node
Nq2_pkc q2_n ckb q2_ku vdd pmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ keeper only holds the node
Nq2_nkc q2_n ck q2_kd vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ keeper only holds the node
Nq2_nkd q2_kd ck2 vss vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ keeper only holds the node
Nq2b_pd q2b_pu quarter_sb vdd vdd pmos_lvt nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07 $ mirror of nq2_pd
Nq2b_pck q2b_n ck q2b_pu vdd pmos_lvt nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07 $ mirror of nq2_pck
Nq2b_nck q2b_n ckb q2b_pd vss nmos_lvt nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07 $ mirror of nq2_nck
Nq2b_nd q2b_pd quarter_sb vss vss nmos_lvt nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07 $ mirror of nq2_nd
Nq2b_pkd q2b_ku ck2b vdd vdd pmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ keeper only holds the node
Nq2b_pkc q2b_n ckb q2b_ku vdd pmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ keeper only holds the node
Nq2b_nkc q2b_n ck q2b_kd vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ keeper only holds the node
Nq2b_nkd q2b_kd ck2b vss vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ keeper only holds the node

* logic clock, ck2 through a flop on ck, inverted
* The master copies ck2 while ck is high, when ck2 is steady, and the slave passes it on ck's next
* falling edge, so every edge of ck2_logic comes one ck period after ck2's at every corner.
Nlm_pd lm_pu ck2 vdd vdd pmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ a light load on ck2, a whole UI to settle
Nlm_pck lm_n ckb lm_pu vdd pmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ same as the data device in its stack
Nlm_nck lm_n ck lm_pd vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ same as the data device in its stack
Nlm_nd lm_pd ck2 vss vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ a light load on ck2, a whole UI to settle
Nlm_pinv lm lm_n vdd vdd pmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ drives only the keeper
Nlm_ninv lm lm_n vss vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ drives only the keeper
Nlm_pkd lm_ku lm vdd vdd pmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ keeper only holds the node
Nlm_pkc lm_n ck lm_ku vdd pmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ keeper only holds the node
Nlm_nkc lm_n ckb lm_kd vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ keeper only holds the node
Nlm_nkd lm_kd lm vss vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ keeper only holds the node

* The slave's keeper reads ck2_logic at the port, as the ck2 latch reads ck2, so a heavy load there
* can hold the old level once ck rises. With ideal 12 ps clocks at tt the capture came 2.3 UI after
* the launch at 10 fF and 2.7 UI at 20 fF, and at 40 fF ck2_logic lost edges. The logic's clock port
* must therefore be one small buffer next to the slice.
Nls_pd ls_pu lm_n vdd vdd pmos_lvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ fanout of 2 into the ck2_logic driver, as in the ck4o latch
Nls_pck ls_n ck ls_pu vdd pmos_lvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ same as the data device in its stack
Nls_nck ls_n ckb ls_pd vss nmos_lvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ same as the data device in its stack
Nls_nd ls_pd lm_n vss vss nmos_lvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ fanout of 2 into the ck2_logic driver, as in the ck4o latch
Nls_pkd ls_ku ck2_logic vdd vdd pmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ keeper only holds the node
Nls_pkc ls_n ckb ls_ku vdd pmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ keeper only holds the node
Nls_nkc ls_n ck ls_kd vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ keeper only holds the node
Nls_nkd ls_kd ck2_logic vss vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ keeper only holds the node

* output drivers
Nck4e_p ck4e half_sb vdd vdd pmos_lvt nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07 $ one demux's clock pins plus wire, as fast as the ck4o driver
Nck4e_n ck4e half_sb vss vss nmos_lvt nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07 $ one demux's clock pins plus wire, as fast as the ck4o driver
Nck4eb_p ck4eb half_s vdd vdd pmos_lvt nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07 $ mirror of nck4e_p
Nck4eb_n ck4eb half_s vss vss nmos_lvt nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07 $ mirror of nck4e_n
Nck4o_p ck4o off_n vdd vdd pmos_lvt nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07 $ one demux's clock pins, the keeper and wire
Nck4o_n ck4o off_n vss vss nmos_lvt nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07 $ one demux's clock pins, the keeper and wire
Nck4ob_p ck4ob offb_n vdd vdd pmos_lvt nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07 $ mirror of nck4o_p
Nck4ob_n ck4ob offb_n vss vss nmos_lvt nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07 $ mirror of nck4o_n
Nck2_p ck2 q2_n vdd vdd pmos_lvt nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07 $ about 60 fins of demux clock pins and wire
Nck2_n ck2 q2_n vss vss nmos_lvt nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07 $ about 60 fins of demux clock pins and wire
Nck2b_p ck2b q2b_n vdd vdd pmos_lvt nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07 $ mirror of nck2_p
Nck2b_n ck2b q2b_n vss vss nmos_lvt nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07 $ mirror of nck2_n
Nck2l_p ck2_logic ls_n vdd vdd pmos_lvt nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07 $ the logic's clock port, the keeper and wire, as fast as the ck4o driver
Nck2l_n ck2_logic ls_n vss vss nmos_lvt nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07 $ the logic's clock port, the keeper and wire, as fast as the ck4o driver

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
Cw_off_pu off_pu vss {wire_ff*cap_scale*1f}
Cw_off_pd off_pd vss {wire_ff*cap_scale*1f}
Cw_off_n off_n vss {wire_ff*cap_scale*1f}
Cw_off_ku off_ku vss {wire_ff*cap_scale*1f}
Cw_off_kd off_kd vss {wire_ff*cap_scale*1f}
Cw_offb_pu offb_pu vss {wire_ff*cap_scale*1f}
Cw_offb_pd offb_pd vss {wire_ff*cap_scale*1f}
Cw_offb_n offb_n vss {wire_ff*cap_scale*1f}
Cw_offb_ku offb_ku vss {wire_ff*cap_scale*1f}
Cw_offb_kd offb_kd vss {wire_ff*cap_scale*1f}
Cw_q2_pu q2_pu vss {wire_ff*cap_scale*1f}
Cw_q2_pd q2_pd vss {wire_ff*cap_scale*1f}
Cw_q2_n q2_n vss {wire_ff*cap_scale*1f}
Cw_q2_ku q2_ku vss {wire_ff*cap_scale*1f}
Cw_q2_kd q2_kd vss {wire_ff*cap_scale*1f}
Cw_q2b_pu q2b_pu vss {wire_ff*cap_scale*1f}
Cw_q2b_pd q2b_pd vss {wire_ff*cap_scale*1f}
Cw_q2b_n q2b_n vss {wire_ff*cap_scale*1f}
Cw_q2b_ku q2b_ku vss {wire_ff*cap_scale*1f}
Cw_q2b_kd q2b_kd vss {wire_ff*cap_scale*1f}
Cw_lm_pu lm_pu vss {wire_ff*cap_scale*1f}
Cw_lm_pd lm_pd vss {wire_ff*cap_scale*1f}
Cw_lm_n lm_n vss {wire_ff*cap_scale*1f}
Cw_lm lm vss {wire_ff*cap_scale*1f}
Cw_lm_ku lm_ku vss {wire_ff*cap_scale*1f}
Cw_lm_kd lm_kd vss {wire_ff*cap_scale*1f}
Cw_ls_pu ls_pu vss {wire_ff*cap_scale*1f}
Cw_ls_pd ls_pd vss {wire_ff*cap_scale*1f}
Cw_ls_n ls_n vss {wire_ff*cap_scale*1f}
Cw_ls_ku ls_ku vss {wire_ff*cap_scale*1f}
Cw_ls_kd ls_kd vss {wire_ff*cap_scale*1f}
.ends
