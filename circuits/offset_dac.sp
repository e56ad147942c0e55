* offset_dac
.subckt offset_dac b0 b1 b2 b3 b4 b5 b6 vbdac dacp dacn vdd vss

* local bias lines, one coarse fin near eight fine units
Nncopy mirror vbdac vss vss nmos_lvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ copies the 2-fin unit diode in bias_gen, and only two gates on the shared vbdac line
Npdiode mirror mirror vdd vdd pmos_lvt nfin=5 asej=4.59e-15 adej=4.59e-15 psej=3.38e-07 pdej=3.38e-07 $ 5 fins against 9 for the copies give each line 1.8 times its current
Npfine fine mirror vdd vdd pmos_lvt nfin=9 asej=8.262e-15 adej=8.262e-15 psej=5.54e-07 pdej=5.54e-07 $ into the fine diode
Nnfine fine fine vss vss nmos_lvt nfin=18 asej=1.652e-14 adej=1.652e-14 psej=1.04e-06 pdej=1.04e-06 $ 18 fins set about 0.8 uA per unit fin at tt
Npcoarse coarse mirror vdd vdd pmos_lvt nfin=9 asej=8.262e-15 adej=8.262e-15 psej=5.54e-07 pdej=5.54e-07 $ into the coarse diode
Nncoarse coarse coarse vss vss nmos_lvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ 9 times the fine density in fins gives about 7.7 fine units per coarse fin at tt

* sign
Npsign b6b b6 vdd vdd pmos_rvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ static, minimum size
Nnsign b6b b6 vss vss nmos_rvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ static, minimum size

* bit 0, 1 unit
Npinv0 b0b b0 vdd vdd pmos_rvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ static, minimum size
Nninv0 b0b b0 vss vss nmos_rvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ static, minimum size
Npassn0a fine b0 passn0 vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ carries no current, minimum size
Npassn0b passn0 b6b gaten0 vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ second input of the and, minimum size
Nholdn0a gaten0 b0b vss vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ turns the unit off, minimum size
Nholdn0b gaten0 b6 vss vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ turns the unit off, minimum size
Nunitn0 dacn gaten0 vss vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin of the fine line
Npassp0a fine b0b passp0 vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as npassn0a
Npassp0b passp0 b6 gatep0 vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as npassn0b
Nholdp0a gatep0 b0 vss vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as nholdn0a
Nholdp0b gatep0 b6b vss vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as nholdn0b
Nunitp0 dacp gatep0 vss vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin of the fine line

* bit 1, 2 units
Npinv1 b1b b1 vdd vdd pmos_rvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ static, minimum size
Nninv1 b1b b1 vss vss nmos_rvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ static, minimum size
Npassn1a fine b1 passn1 vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ carries no current, minimum size
Npassn1b passn1 b6b gaten1 vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ second input of the and, minimum size
Nholdn1a gaten1 b1b vss vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ turns the unit off, minimum size
Nholdn1b gaten1 b6 vss vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ turns the unit off, minimum size
Nunitn1 dacn gaten1 vss vss nmos_lvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins of the fine line
Npassp1a fine b1b passp1 vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as npassn1a
Npassp1b passp1 b6 gatep1 vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as npassn1b
Nholdp1a gatep1 b1 vss vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as nholdn1a
Nholdp1b gatep1 b6b vss vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as nholdn1b
Nunitp1 dacp gatep1 vss vss nmos_lvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins of the fine line

* bit 2, 4 units
Npinv2 b2b b2 vdd vdd pmos_rvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ static, minimum size
Nninv2 b2b b2 vss vss nmos_rvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ static, minimum size
Npassn2a fine b2 passn2 vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ carries no current, minimum size
Npassn2b passn2 b6b gaten2 vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ second input of the and, minimum size
Nholdn2a gaten2 b2b vss vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ turns the unit off, minimum size
Nholdn2b gaten2 b6 vss vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ turns the unit off, minimum size
Nunitn2 dacn gaten2 vss vss nmos_lvt nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07 $ 4 fins of the fine line
Npassp2a fine b2b passp2 vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as npassn2a
Npassp2b passp2 b6 gatep2 vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as npassn2b
Nholdp2a gatep2 b2 vss vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as nholdn2a
Nholdp2b gatep2 b6b vss vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as nholdn2b
Nunitp2 dacp gatep2 vss vss nmos_lvt nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07 $ 4 fins of the fine line

* bit 3, 8 units
Npinv3 b3b b3 vdd vdd pmos_rvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ static, minimum size
Nninv3 b3b b3 vss vss nmos_rvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ static, minimum size
Npassn3a coarse b3 passn3 vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ carries no current, minimum size
Npassn3b passn3 b6b gaten3 vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ second input of the and, minimum size
Nholdn3a gaten3 b3b vss vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ turns the unit off, minimum size
Nholdn3b gaten3 b6 vss vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ turns the unit off, minimum size
Nunitn3 dacn gaten3 vss vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin of the coarse line
Npassp3a coarse b3b passp3 vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as npassn3a
Npassp3b passp3 b6 gatep3 vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as npassn3b
Nholdp3a gatep3 b3 vss vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as nholdn3a
Nholdp3b gatep3 b6b vss vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as nholdn3b
Nunitp3 dacp gatep3 vss vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin of the coarse line

* bit 4, 16 units
Npinv4 b4b b4 vdd vdd pmos_rvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ static, minimum size
Nninv4 b4b b4 vss vss nmos_rvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ static, minimum size
Npassn4a coarse b4 passn4 vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ carries no current, minimum size
Npassn4b passn4 b6b gaten4 vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ second input of the and, minimum size
Nholdn4a gaten4 b4b vss vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ turns the unit off, minimum size
Nholdn4b gaten4 b6 vss vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ turns the unit off, minimum size
Nunitn4 dacn gaten4 vss vss nmos_lvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins of the coarse line
Npassp4a coarse b4b passp4 vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as npassn4a
Npassp4b passp4 b6 gatep4 vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as npassn4b
Nholdp4a gatep4 b4 vss vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as nholdn4a
Nholdp4b gatep4 b6b vss vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as nholdn4b
Nunitp4 dacp gatep4 vss vss nmos_lvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins of the coarse line

* bit 5, 32 units
Npinv5 b5b b5 vdd vdd pmos_rvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ static, minimum size
Nninv5 b5b b5 vss vss nmos_rvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ static, minimum size
Npassn5a coarse b5 passn5 vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ carries no current, minimum size
Npassn5b passn5 b6b gaten5 vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ second input of the and, minimum size
Nholdn5a gaten5 b5b vss vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ turns the unit off, minimum size
Nholdn5b gaten5 b6 vss vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ turns the unit off, minimum size
Nunitn5 dacn gaten5 vss vss nmos_lvt nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07 $ 4 fins of the coarse line
Npassp5a coarse b5b passp5 vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as npassn5a
Npassp5b passp5 b6 gatep5 vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as npassn5b
Nholdp5a gatep5 b5 vss vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as nholdn5a
Nholdp5b gatep5 b6b vss vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as nholdn5b
Nunitp5 dacp gatep5 vss vss nmos_lvt nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07 $ 4 fins of the coarse line

* extra unit on dacp completes the negative codes
Npassxa fine b6 passx vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as the bit paths
Npassxb passx vdd gatex vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ always on, gives the same series drop as the bit paths
Nholdx gatex b6b vss vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ turns the unit off, minimum size
Nunitx dacp gatex vss vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ one fine unit
Ndummy dacn vss vss vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ matches the drain load of nunitx on dacn

Cw_mirror mirror vss {wire_ff*cap_scale*1f}
Cw_fine fine vss {wire_ff*cap_scale*1f}
Cw_coarse coarse vss {wire_ff*cap_scale*1f}
Cw_b6b b6b vss {wire_ff*cap_scale*1f}
Cw_gaten0 gaten0 vss {wire_ff*cap_scale*1f}
Cw_passn0 passn0 vss {wire_ff*cap_scale*1f}
Cw_gatep0 gatep0 vss {wire_ff*cap_scale*1f}
Cw_passp0 passp0 vss {wire_ff*cap_scale*1f}
Cw_b0b b0b vss {wire_ff*cap_scale*1f}
Cw_gaten1 gaten1 vss {wire_ff*cap_scale*1f}
Cw_passn1 passn1 vss {wire_ff*cap_scale*1f}
Cw_gatep1 gatep1 vss {wire_ff*cap_scale*1f}
Cw_passp1 passp1 vss {wire_ff*cap_scale*1f}
Cw_b1b b1b vss {wire_ff*cap_scale*1f}
Cw_gaten2 gaten2 vss {wire_ff*cap_scale*1f}
Cw_passn2 passn2 vss {wire_ff*cap_scale*1f}
Cw_gatep2 gatep2 vss {wire_ff*cap_scale*1f}
Cw_passp2 passp2 vss {wire_ff*cap_scale*1f}
Cw_b2b b2b vss {wire_ff*cap_scale*1f}
Cw_gaten3 gaten3 vss {wire_ff*cap_scale*1f}
Cw_passn3 passn3 vss {wire_ff*cap_scale*1f}
Cw_gatep3 gatep3 vss {wire_ff*cap_scale*1f}
Cw_passp3 passp3 vss {wire_ff*cap_scale*1f}
Cw_b3b b3b vss {wire_ff*cap_scale*1f}
Cw_gaten4 gaten4 vss {wire_ff*cap_scale*1f}
Cw_passn4 passn4 vss {wire_ff*cap_scale*1f}
Cw_gatep4 gatep4 vss {wire_ff*cap_scale*1f}
Cw_passp4 passp4 vss {wire_ff*cap_scale*1f}
Cw_b4b b4b vss {wire_ff*cap_scale*1f}
Cw_gaten5 gaten5 vss {wire_ff*cap_scale*1f}
Cw_passn5 passn5 vss {wire_ff*cap_scale*1f}
Cw_gatep5 gatep5 vss {wire_ff*cap_scale*1f}
Cw_passp5 passp5 vss {wire_ff*cap_scale*1f}
Cw_b5b b5b vss {wire_ff*cap_scale*1f}
Cw_gatex gatex vss {wire_ff*cap_scale*1f}
Cw_passx passx vss {wire_ff*cap_scale*1f}
.ends
