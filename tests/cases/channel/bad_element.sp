* channel netlist with an element value ngspice can't read
.subckt channel inp inn outp outn
Ra inp outp fifty
Rb inn outn 50
.ends channel
