* two devices, one of them continued on a second line
.subckt pair a b vdd vss
Np1 a b vdd vdd pmos_lvt
+ nfin=1
* Nskipped a b vss vss nmos_lvt nfin=1
Nn1 a b vss vss nmos_lvt nfin=1
Rload a vss 1k
.ends
