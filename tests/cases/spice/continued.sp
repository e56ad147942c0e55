* continued statements
.subckt pair a b vdd vss
+ gain=2
R1 a mid
* the value follows this comment
+ 1k
  + tc1=0.001

Cw mid vss
+
+ {wire_ff*1f}
.ends pair
Rafter b vss 2k
