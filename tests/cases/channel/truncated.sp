* channel netlist cut off before its end
.subckt channel inp inn outp outn
Lpkga1 inp ap1 4.000000e-10
Cpkga1 ap1 0 1.200000e-13
Rsa0 ap1 ap1_sa0a 6.250000e-02
