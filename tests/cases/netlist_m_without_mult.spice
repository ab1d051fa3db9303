* deliberate test input: one kit device with m= and no mult=, one with both unequal
.subckt bad a b vdd vss
XM1 a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=4
XM2 a b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=2 mult=3
XM3 a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ m=2 mult=2
.ends bad
