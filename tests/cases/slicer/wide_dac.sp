* offset_dac stand-in at 6 uA per code, whose end codes fall outside the bench's +-320 mV span
.subckt offset_dac b0 b1 b2 b3 b4 b5 b6 vbdac dacp dacn vdd vss
Bn vss dacn I=6u*max(0, u(v(b0)-0.35)+2*u(v(b1)-0.35)+4*u(v(b2)-0.35)+8*u(v(b3)-0.35)+16*u(v(b4)-0.35)+32*u(v(b5)-0.35)-64*u(v(b6)-0.35))
Bp vss dacp I=6u*max(0, -(u(v(b0)-0.35)+2*u(v(b1)-0.35)+4*u(v(b2)-0.35)+8*u(v(b3)-0.35)+16*u(v(b4)-0.35)+32*u(v(b5)-0.35)-64*u(v(b6)-0.35)))
.ends offset_dac
