* a slice cut short
.subckt rx_slice padp padn ckp ckn vdd vss
Xclk ckp ckn ck ckb vdd vss clock_buffer
