* phase_interpolator
.subckt phase_interpolator ckip ckin ckqp ckqn s0 s0b s1 s1b
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16
+ t1b t2b t3b t4b t5b t6b t7b t8b t9b t10b t11b t12b t13b t14b t15b t16b
+ outp outn vdd vss

* input inverters
Npip ip_b ckip vdd vdd pmos_lvt nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07 $ four fins load each 50 ohm pin about half as much as the clock buffer did
Nnip ip_b ckip vss vss nmos_lvt nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07 $ matches npip
Npin in_b ckin vdd vdd pmos_lvt nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07 $ mirror of npip
Nnin in_b ckin vss vss nmos_lvt nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07 $ mirror of nnip
Npqp qp_b ckqp vdd vdd pmos_lvt nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07 $ mirror of npip
Nnqp qp_b ckqp vss vss nmos_lvt nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07 $ mirror of nnip
Npqn qn_b ckqn vdd vdd pmos_lvt nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07 $ mirror of npip
Nnqn qn_b ckqn vss vss nmos_lvt nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07 $ mirror of nnip

* slot select: s0 takes ckin to the p side of the I slot, s1 takes ckqn to the p side of the Q slot
Nnxip0 xi_p s0b ip_b vss nmos_lvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ two fins pass the slot edge within a few ps into the driver's gate
Npxip0 xi_p s0 ip_b vdd pmos_lvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ two fins pass the slot edge within a few ps into the driver's gate
Nnxip1 xi_p s0 in_b vss nmos_lvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ as xip0
Npxip1 xi_p s0b in_b vdd pmos_lvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ as xip0
Nnxin0 xi_n s0b in_b vss nmos_lvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ as xip0
Npxin0 xi_n s0 in_b vdd pmos_lvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ as xip0
Nnxin1 xi_n s0 ip_b vss nmos_lvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ as xip0
Npxin1 xi_n s0b ip_b vdd pmos_lvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ as xip0
Nnxqp0 xq_p s1b qp_b vss nmos_lvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ as xip0
Npxqp0 xq_p s1 qp_b vdd pmos_lvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ as xip0
Nnxqp1 xq_p s1 qn_b vss nmos_lvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ as xip0
Npxqp1 xq_p s1b qn_b vdd pmos_lvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ as xip0
Nnxqn0 xq_n s1b qn_b vss nmos_lvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ as xip0
Npxqn0 xq_n s1 qn_b vdd pmos_lvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ as xip0
Nnxqn1 xq_n s1 qp_b vss nmos_lvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ as xip0
Npxqn1 xq_n s1b qp_b vdd pmos_lvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ as xip0

* slot drivers
Npsip si_p xi_p vdd vdd pmos_lvt nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07 $ well under the 5 kohm of sixteen units, so the slot holds near its rail
Nnsip si_p xi_p vss vss nmos_lvt nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07 $ as npsip
Npsin si_n xi_n vdd vdd pmos_lvt nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07 $ as npsip
Nnsin si_n xi_n vss vss nmos_lvt nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07 $ as nnsip
Npsqp sq_p xq_p vdd vdd pmos_lvt nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07 $ as npsip
Nnsqp sq_p xq_p vss vss nmos_lvt nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07 $ as nnsip
Npsqn sq_n xq_n vdd vdd pmos_lvt nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07 $ as npsip
Nnsqn sq_n xq_n vss vss nmos_lvt nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07 $ as nnsip

* units, p side: t low takes the I slot, t high the Q slot
Nni1p u1p t1b si_p vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ one fin, its on-resistance a small part of the unit resistor's
Npi1p u1p t1 si_p vdd pmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ one fin, its on-resistance a small part of the unit resistor's
Nnq1p u1p t1 sq_p vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as the pair of unit 1
Npq1p u1p t1b sq_p vdd pmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as the pair of unit 1
Ru1p u1p mix_p {82k*res_scale} $ sixteen in parallel with cmix_p set the mixing time constant
Nni2p u2p t2b si_p vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as the pair of unit 1
Npi2p u2p t2 si_p vdd pmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as the pair of unit 1
Nnq2p u2p t2 sq_p vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as the pair of unit 1
Npq2p u2p t2b sq_p vdd pmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as the pair of unit 1
Ru2p u2p mix_p {82k*res_scale} $ as ru1p
Nni3p u3p t3b si_p vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as the pair of unit 1
Npi3p u3p t3 si_p vdd pmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as the pair of unit 1
Nnq3p u3p t3 sq_p vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as the pair of unit 1
Npq3p u3p t3b sq_p vdd pmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as the pair of unit 1
Ru3p u3p mix_p {82k*res_scale} $ as ru1p
Nni4p u4p t4b si_p vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as the pair of unit 1
Npi4p u4p t4 si_p vdd pmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as the pair of unit 1
Nnq4p u4p t4 sq_p vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as the pair of unit 1
Npq4p u4p t4b sq_p vdd pmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as the pair of unit 1
Ru4p u4p mix_p {82k*res_scale} $ as ru1p
Nni5p u5p t5b si_p vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as the pair of unit 1
Npi5p u5p t5 si_p vdd pmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as the pair of unit 1
Nnq5p u5p t5 sq_p vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as the pair of unit 1
Npq5p u5p t5b sq_p vdd pmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as the pair of unit 1
Ru5p u5p mix_p {82k*res_scale} $ as ru1p
Nni6p u6p t6b si_p vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as the pair of unit 1
Npi6p u6p t6 si_p vdd pmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as the pair of unit 1
Nnq6p u6p t6 sq_p vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as the pair of unit 1
Npq6p u6p t6b sq_p vdd pmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as the pair of unit 1
Ru6p u6p mix_p {82k*res_scale} $ as ru1p
Nni7p u7p t7b si_p vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as the pair of unit 1
Npi7p u7p t7 si_p vdd pmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as the pair of unit 1
Nnq7p u7p t7 sq_p vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as the pair of unit 1
Npq7p u7p t7b sq_p vdd pmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as the pair of unit 1
Ru7p u7p mix_p {82k*res_scale} $ as ru1p
Nni8p u8p t8b si_p vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as the pair of unit 1
Npi8p u8p t8 si_p vdd pmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as the pair of unit 1
Nnq8p u8p t8 sq_p vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as the pair of unit 1
Npq8p u8p t8b sq_p vdd pmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as the pair of unit 1
Ru8p u8p mix_p {82k*res_scale} $ as ru1p
Nni9p u9p t9b si_p vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as the pair of unit 1
Npi9p u9p t9 si_p vdd pmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as the pair of unit 1
Nnq9p u9p t9 sq_p vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as the pair of unit 1
Npq9p u9p t9b sq_p vdd pmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as the pair of unit 1
Ru9p u9p mix_p {82k*res_scale} $ as ru1p
Nni10p u10p t10b si_p vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as the pair of unit 1
Npi10p u10p t10 si_p vdd pmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as the pair of unit 1
Nnq10p u10p t10 sq_p vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as the pair of unit 1
Npq10p u10p t10b sq_p vdd pmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as the pair of unit 1
Ru10p u10p mix_p {82k*res_scale} $ as ru1p
Nni11p u11p t11b si_p vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as the pair of unit 1
Npi11p u11p t11 si_p vdd pmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as the pair of unit 1
Nnq11p u11p t11 sq_p vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as the pair of unit 1
Npq11p u11p t11b sq_p vdd pmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as the pair of unit 1
Ru11p u11p mix_p {82k*res_scale} $ as ru1p
Nni12p u12p t12b si_p vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as the pair of unit 1
Npi12p u12p t12 si_p vdd pmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as the pair of unit 1
Nnq12p u12p t12 sq_p vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as the pair of unit 1
Npq12p u12p t12b sq_p vdd pmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as the pair of unit 1
Ru12p u12p mix_p {82k*res_scale} $ as ru1p
Nni13p u13p t13b si_p vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as the pair of unit 1
Npi13p u13p t13 si_p vdd pmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as the pair of unit 1
Nnq13p u13p t13 sq_p vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as the pair of unit 1
Npq13p u13p t13b sq_p vdd pmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as the pair of unit 1
Ru13p u13p mix_p {82k*res_scale} $ as ru1p
Nni14p u14p t14b si_p vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as the pair of unit 1
Npi14p u14p t14 si_p vdd pmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as the pair of unit 1
Nnq14p u14p t14 sq_p vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as the pair of unit 1
Npq14p u14p t14b sq_p vdd pmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as the pair of unit 1
Ru14p u14p mix_p {82k*res_scale} $ as ru1p
Nni15p u15p t15b si_p vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as the pair of unit 1
Npi15p u15p t15 si_p vdd pmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as the pair of unit 1
Nnq15p u15p t15 sq_p vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as the pair of unit 1
Npq15p u15p t15b sq_p vdd pmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as the pair of unit 1
Ru15p u15p mix_p {82k*res_scale} $ as ru1p
Nni16p u16p t16b si_p vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as the pair of unit 1
Npi16p u16p t16 si_p vdd pmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as the pair of unit 1
Nnq16p u16p t16 sq_p vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as the pair of unit 1
Npq16p u16p t16b sq_p vdd pmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as the pair of unit 1
Ru16p u16p mix_p {82k*res_scale} $ as ru1p

* units, n side: t low takes the I slot, t high the Q slot
Nni1n u1n t1b si_n vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as the pair of unit 1
Npi1n u1n t1 si_n vdd pmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as the pair of unit 1
Nnq1n u1n t1 sq_n vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as the pair of unit 1
Npq1n u1n t1b sq_n vdd pmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as the pair of unit 1
Ru1n u1n mix_n {82k*res_scale} $ as ru1p
Nni2n u2n t2b si_n vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as the pair of unit 1
Npi2n u2n t2 si_n vdd pmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as the pair of unit 1
Nnq2n u2n t2 sq_n vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as the pair of unit 1
Npq2n u2n t2b sq_n vdd pmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as the pair of unit 1
Ru2n u2n mix_n {82k*res_scale} $ as ru1p
Nni3n u3n t3b si_n vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as the pair of unit 1
Npi3n u3n t3 si_n vdd pmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as the pair of unit 1
Nnq3n u3n t3 sq_n vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as the pair of unit 1
Npq3n u3n t3b sq_n vdd pmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as the pair of unit 1
Ru3n u3n mix_n {82k*res_scale} $ as ru1p
Nni4n u4n t4b si_n vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as the pair of unit 1
Npi4n u4n t4 si_n vdd pmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as the pair of unit 1
Nnq4n u4n t4 sq_n vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as the pair of unit 1
Npq4n u4n t4b sq_n vdd pmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as the pair of unit 1
Ru4n u4n mix_n {82k*res_scale} $ as ru1p
Nni5n u5n t5b si_n vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as the pair of unit 1
Npi5n u5n t5 si_n vdd pmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as the pair of unit 1
Nnq5n u5n t5 sq_n vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as the pair of unit 1
Npq5n u5n t5b sq_n vdd pmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as the pair of unit 1
Ru5n u5n mix_n {82k*res_scale} $ as ru1p
Nni6n u6n t6b si_n vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as the pair of unit 1
Npi6n u6n t6 si_n vdd pmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as the pair of unit 1
Nnq6n u6n t6 sq_n vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as the pair of unit 1
Npq6n u6n t6b sq_n vdd pmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as the pair of unit 1
Ru6n u6n mix_n {82k*res_scale} $ as ru1p
Nni7n u7n t7b si_n vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as the pair of unit 1
Npi7n u7n t7 si_n vdd pmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as the pair of unit 1
Nnq7n u7n t7 sq_n vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as the pair of unit 1
Npq7n u7n t7b sq_n vdd pmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as the pair of unit 1
Ru7n u7n mix_n {82k*res_scale} $ as ru1p
Nni8n u8n t8b si_n vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as the pair of unit 1
Npi8n u8n t8 si_n vdd pmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as the pair of unit 1
Nnq8n u8n t8 sq_n vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as the pair of unit 1
Npq8n u8n t8b sq_n vdd pmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as the pair of unit 1
Ru8n u8n mix_n {82k*res_scale} $ as ru1p
Nni9n u9n t9b si_n vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as the pair of unit 1
Npi9n u9n t9 si_n vdd pmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as the pair of unit 1
Nnq9n u9n t9 sq_n vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as the pair of unit 1
Npq9n u9n t9b sq_n vdd pmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as the pair of unit 1
Ru9n u9n mix_n {82k*res_scale} $ as ru1p
Nni10n u10n t10b si_n vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as the pair of unit 1
Npi10n u10n t10 si_n vdd pmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as the pair of unit 1
Nnq10n u10n t10 sq_n vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as the pair of unit 1
Npq10n u10n t10b sq_n vdd pmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as the pair of unit 1
Ru10n u10n mix_n {82k*res_scale} $ as ru1p
Nni11n u11n t11b si_n vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as the pair of unit 1
Npi11n u11n t11 si_n vdd pmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as the pair of unit 1
Nnq11n u11n t11 sq_n vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as the pair of unit 1
Npq11n u11n t11b sq_n vdd pmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as the pair of unit 1
Ru11n u11n mix_n {82k*res_scale} $ as ru1p
Nni12n u12n t12b si_n vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as the pair of unit 1
Npi12n u12n t12 si_n vdd pmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as the pair of unit 1
Nnq12n u12n t12 sq_n vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as the pair of unit 1
Npq12n u12n t12b sq_n vdd pmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as the pair of unit 1
Ru12n u12n mix_n {82k*res_scale} $ as ru1p
Nni13n u13n t13b si_n vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as the pair of unit 1
Npi13n u13n t13 si_n vdd pmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as the pair of unit 1
Nnq13n u13n t13 sq_n vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as the pair of unit 1
Npq13n u13n t13b sq_n vdd pmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as the pair of unit 1
Ru13n u13n mix_n {82k*res_scale} $ as ru1p
Nni14n u14n t14b si_n vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as the pair of unit 1
Npi14n u14n t14 si_n vdd pmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as the pair of unit 1
Nnq14n u14n t14 sq_n vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as the pair of unit 1
Npq14n u14n t14b sq_n vdd pmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as the pair of unit 1
Ru14n u14n mix_n {82k*res_scale} $ as ru1p
Nni15n u15n t15b si_n vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as the pair of unit 1
Npi15n u15n t15 si_n vdd pmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as the pair of unit 1
Nnq15n u15n t15 sq_n vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as the pair of unit 1
Npq15n u15n t15b sq_n vdd pmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as the pair of unit 1
Ru15n u15n mix_n {82k*res_scale} $ as ru1p
Nni16n u16n t16b si_n vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as the pair of unit 1
Npi16n u16n t16 si_n vdd pmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as the pair of unit 1
Nnq16n u16n t16 sq_n vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as the pair of unit 1
Npq16n u16n t16b sq_n vdd pmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as the pair of unit 1
Ru16n u16n mix_n {82k*res_scale} $ as ru1p

* mixing nodes
* The node must settle slower than the 31.25 ps between the phases it mixes, or the codes bunch
* near the ends of each quadrant. A resistor network sets the weights and the time constant,
* because unit devices alone would move it by more than 2x over the corners.
Cmix_p mix_p vss {8f*cap_scale} $ with the coupling capacitor, 40 ps from 10 to 90 % on one phase at ff
Cmix_n mix_n vss {8f*cap_scale} $ as cmix_p

* restore, crossed at the last stage so that outp follows ckip at code 0
* The mixing nodes swing as little as 0.1 V at the middle codes, and an inverter's threshold sits
* tens of mV off vdd/2 at the corners, so each first inverter is coupled through a capacitor and
* biased at its own threshold by a feedback resistor.
Ccp mix_p g_p {4f*cap_scale} $ large against the inverter's gate, so the swing passes nearly whole
Ccn mix_n g_n {4f*cap_scale} $ as ccp
Rfp ra_p g_p {60k*res_scale} $ corner near 600 MHz, far under 8 GHz, and settled within 1.3 ns of power-up
Rfn ra_n g_n {60k*res_scale} $ as rfp
Npap ra_p g_p vdd vdd pmos_lvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ two fins, a small gate behind the coupling capacitor and a modest current at its own threshold
Nnap ra_p g_p vss vss nmos_lvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ as npap
Npan ra_n g_n vdd vdd pmos_lvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ as npap
Nnan ra_n g_n vss vss nmos_lvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ as nnap
Npbp rb_p ra_p vdd vdd pmos_lvt nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07 $ three fins lift the first stage's swing to near the rails
Nnbp rb_p ra_p vss vss nmos_lvt nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07 $ as npbp
Npbn rb_n ra_n vdd vdd pmos_lvt nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07 $ as npbp
Nnbn rb_n ra_n vss vss nmos_lvt nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07 $ as nnbp
Npxp rb_n rb_p vdd vdd pmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ holds the two sides complementary, weaker than npbp
Nnxp rb_n rb_p vss vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as npxp
Npxn rb_p rb_n vdd vdd pmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as npxp
Nnxn rb_p rb_n vss vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as nnxp
Npcp outp rb_n vdd vdd pmos_lvt nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07 $ 17 fins of clock buffer input and the wire
Nncp outp rb_n vss vss nmos_lvt nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07 $ as npcp
Npcn outn rb_p vdd vdd pmos_lvt nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07 $ as npcp
Nncn outn rb_p vss vss nmos_lvt nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07 $ as nncp

Cw_ip_b ip_b vss {wire_ff*cap_scale*1f}
Cw_in_b in_b vss {wire_ff*cap_scale*1f}
Cw_qp_b qp_b vss {wire_ff*cap_scale*1f}
Cw_qn_b qn_b vss {wire_ff*cap_scale*1f}
Cw_xi_p xi_p vss {wire_ff*cap_scale*1f}
Cw_xi_n xi_n vss {wire_ff*cap_scale*1f}
Cw_xq_p xq_p vss {wire_ff*cap_scale*1f}
Cw_xq_n xq_n vss {wire_ff*cap_scale*1f}
Cw_si_p si_p vss {wire_ff*cap_scale*1f}
Cw_si_n si_n vss {wire_ff*cap_scale*1f}
Cw_sq_p sq_p vss {wire_ff*cap_scale*1f}
Cw_sq_n sq_n vss {wire_ff*cap_scale*1f}
Cw_u1p u1p vss {wire_ff*cap_scale*1f}
Cw_u2p u2p vss {wire_ff*cap_scale*1f}
Cw_u3p u3p vss {wire_ff*cap_scale*1f}
Cw_u4p u4p vss {wire_ff*cap_scale*1f}
Cw_u5p u5p vss {wire_ff*cap_scale*1f}
Cw_u6p u6p vss {wire_ff*cap_scale*1f}
Cw_u7p u7p vss {wire_ff*cap_scale*1f}
Cw_u8p u8p vss {wire_ff*cap_scale*1f}
Cw_u9p u9p vss {wire_ff*cap_scale*1f}
Cw_u10p u10p vss {wire_ff*cap_scale*1f}
Cw_u11p u11p vss {wire_ff*cap_scale*1f}
Cw_u12p u12p vss {wire_ff*cap_scale*1f}
Cw_u13p u13p vss {wire_ff*cap_scale*1f}
Cw_u14p u14p vss {wire_ff*cap_scale*1f}
Cw_u15p u15p vss {wire_ff*cap_scale*1f}
Cw_u16p u16p vss {wire_ff*cap_scale*1f}
Cw_u1n u1n vss {wire_ff*cap_scale*1f}
Cw_u2n u2n vss {wire_ff*cap_scale*1f}
Cw_u3n u3n vss {wire_ff*cap_scale*1f}
Cw_u4n u4n vss {wire_ff*cap_scale*1f}
Cw_u5n u5n vss {wire_ff*cap_scale*1f}
Cw_u6n u6n vss {wire_ff*cap_scale*1f}
Cw_u7n u7n vss {wire_ff*cap_scale*1f}
Cw_u8n u8n vss {wire_ff*cap_scale*1f}
Cw_u9n u9n vss {wire_ff*cap_scale*1f}
Cw_u10n u10n vss {wire_ff*cap_scale*1f}
Cw_u11n u11n vss {wire_ff*cap_scale*1f}
Cw_u12n u12n vss {wire_ff*cap_scale*1f}
Cw_u13n u13n vss {wire_ff*cap_scale*1f}
Cw_u14n u14n vss {wire_ff*cap_scale*1f}
Cw_u15n u15n vss {wire_ff*cap_scale*1f}
Cw_u16n u16n vss {wire_ff*cap_scale*1f}
Cw_mix_p mix_p vss {wire_ff*cap_scale*1f}
Cw_mix_n mix_n vss {wire_ff*cap_scale*1f}
Cw_g_p g_p vss {wire_ff*cap_scale*1f}
Cw_g_n g_n vss {wire_ff*cap_scale*1f}
Cw_ra_p ra_p vss {wire_ff*cap_scale*1f}
Cw_ra_n ra_n vss {wire_ff*cap_scale*1f}
Cw_rb_p rb_p vss {wire_ff*cap_scale*1f}
Cw_rb_n rb_n vss {wire_ff*cap_scale*1f}
.ends
