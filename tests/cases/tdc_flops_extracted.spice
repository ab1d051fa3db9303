* lines of the extracted TDC (build/extracted/tdc.spice) that hold the flop nodes the offset deck restores
.subckt tdc start stop trim0 trim1 trim2 trim3 vtn vtp q0 q1 q2 q3 q4 q5 q6 q7 q8 vdd vss
X0 vss clk xflop0_b vss sky130_fd_pr__nfet_01v8 ad=0.5229 pd=3.35 as=0.3339 ps=1.79 w=1.26 l=0.15
X130 xflop0_qb clk xflop0_c vss sky130_fd_pr__nfet_01v8 ad=0.26145 pd=2.09 as=0.16695 ps=1.16 w=0.63 l=0.15
X121 xflop1_b xflop1_x xflop1_y vss sky130_fd_pr__nfet_01v8 ad=0.3339 pd=1.79 as=0.5229 ps=3.35 w=1.26 l=0.15
X7 xflop1_qb xflop1_y vdd vdd sky130_fd_pr__pfet_01v8 ad=0.26145 pd=2.09 as=0.16695 ps=1.16 w=0.63 l=0.15
X72 xflop2_y xflop2_yb xflop2_b vss sky130_fd_pr__nfet_01v8 ad=0.3486 pd=2.51 as=0.3486 ps=2.51 w=0.84 l=0.15
X68 q2 xflop2_qb vdd vdd sky130_fd_pr__pfet_01v8 ad=0.3486 pd=2.51 as=0.3486 ps=2.51 w=0.84 l=0.15
X15 vss clk xflop3_b vss sky130_fd_pr__nfet_01v8 ad=0.5229 pd=3.35 as=0.3339 ps=1.79 w=1.26 l=0.15
X47 xflop3_qb clk xflop3_c vss sky130_fd_pr__nfet_01v8 ad=0.26145 pd=2.09 as=0.16695 ps=1.16 w=0.63 l=0.15
X14 vss clk xflop4_b vss sky130_fd_pr__nfet_01v8 ad=0.5229 pd=3.35 as=0.3339 ps=1.79 w=1.26 l=0.15
X137 xflop4_qb clk xflop4_c vss sky130_fd_pr__nfet_01v8 ad=0.26145 pd=2.09 as=0.16695 ps=1.16 w=0.63 l=0.15
X76 vss clk xflop5_b vss sky130_fd_pr__nfet_01v8 ad=0.5229 pd=3.35 as=0.3339 ps=1.79 w=1.26 l=0.15
X180 xflop5_qb clk xflop5_c vss sky130_fd_pr__nfet_01v8 ad=0.26145 pd=2.09 as=0.16695 ps=1.16 w=0.63 l=0.15
X10 xflop6_y xflop6_yb xflop6_b vss sky130_fd_pr__nfet_01v8 ad=0.3486 pd=2.51 as=0.3486 ps=2.51 w=0.84 l=0.15
X30 q6 xflop6_qb vdd vdd sky130_fd_pr__pfet_01v8 ad=0.3486 pd=2.51 as=0.3486 ps=2.51 w=0.84 l=0.15
X46 xflop7_y xflop7_yb xflop7_b vss sky130_fd_pr__nfet_01v8 ad=0.3486 pd=2.51 as=0.3486 ps=2.51 w=0.84 l=0.15
X2 xflop7_qb clk xflop7_c vss sky130_fd_pr__nfet_01v8 ad=0.26145 pd=2.09 as=0.16695 ps=1.16 w=0.63 l=0.15
X54 xflop8_y xflop8_yb xflop8_b vss sky130_fd_pr__nfet_01v8 ad=0.3486 pd=2.51 as=0.3486 ps=2.51 w=0.84 l=0.15
X9 xflop8_qb stop xflop8_c vss sky130_fd_pr__nfet_01v8 ad=0.26145 pd=2.09 as=0.16695 ps=1.16 w=0.63 l=0.15
X31 xflop4_b xflop4_x xflop4_y vss sky130_fd_pr__nfet_01v8 ad=0.3339 pd=1.79 as=0.5229 ps=3.35 w=1.26 l=0.15
.ends tdc
