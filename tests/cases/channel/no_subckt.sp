* channel netlist whose subcircuit line names the wrong ports
.subckt channel inp inn outp
R1 inp outp 1
.ends channel
