* offset_dac stand-in at 6 uA per code, whose end codes fall outside the bench's +-320 mV span
.subckt offset_dac p0 p1 p2 p3 p4 p5 p6 n0 n1 n2 n3 n4 n5 vbdac dacp dacn vdd vss
Bn vss dacn I=6u*(1*u(v(n0)-0.35)+2*u(v(n1)-0.35)+4*u(v(n2)-0.35)+8*u(v(n3)-0.35)+16*u(v(n4)-0.35)+32*u(v(n5)-0.35))
Bp vss dacp I=6u*(1*u(v(p0)-0.35)+2*u(v(p1)-0.35)+4*u(v(p2)-0.35)+8*u(v(p3)-0.35)+16*u(v(p4)-0.35)+32*u(v(p5)-0.35)+64*u(v(p6)-0.35))
.ends offset_dac
