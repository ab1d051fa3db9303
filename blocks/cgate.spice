* cgate: enable synchroniser, glitch-free clock gate and output buffer
.subckt cgate clk_in en bias_en out vdd vss

* input stage
* mux_out sees only this inverter. The clocked devices of the flops load their clock by an amount
* that depends on the stored state, which slowed the ring by 4 ps a period once the gate opened.
XMip ckn clk_in vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98 nf=1   $ same gate area on mux_out as the devices it took over
XMin ckn clk_in vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 nf=1
Cckn ckn vss 1f   $ wire
XMjp clk ckn vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98 nf=1   $ drives the flops' clocked devices and the clkb inverter
XMjn clk ckn vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 nf=1
Cclk clk vss 1f   $ wire

* local clocks
XMckp clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nf=1   $ drives four clocked devices and the clkd inverter
XMckn clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nf=1
Cclkb clkb vss 1f   $ wire
XMcdp clkd clkb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1   $ drives the NAND's clock pair
XMcdn clkd clkb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
Cclkd clkd vss 1f   $ wire

* Both flops are C2MOS and take en on the falling edge of clk. Each slave is
* transparent only while clk is low, so the second slave is the clock-gate latch
* and open can change only while the NAND below is shut by clk. TSPC flops are
* avoided because their outputs glitch on both clock edges, and a glitch at the
* latch while clk rises would be held for the whole high phase.

* first flop, master
XM1pd m1p en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1   $ minimum clocked inverter, p twice n
XM1pc m1 clkb m1p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XM1nc m1 clk m1n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XM1nd m1n en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
Cm1 m1 vss 0.5f   $ wire

* first flop, slave
XM2ps q1s clear vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1   $ minimum, open while the bias is on
XM2pd q1p m1 q1s vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XM2pc q1 clk q1p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XM2nc q1 clkb q1n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XM2nd q1n m1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
Cq1 q1 vss 1f   $ wire

* second flop, master
XM3pd m2p q1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1   $ minimum
XM3pc m2 clkb m2p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XM3nc m2 clk m2n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XM3nd m2n q1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
Cm2 m2 vss 0.5f   $ wire

* second flop, slave (clock-gate latch)
XM4pd openp m2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nf=1   $ 1.5x minimum, drives the NAND
XM4pc open clk openp vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nf=1
XM4nc open clkb openn vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nf=1
XM4nd openn m2 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nf=1
Copen open vss 1f   $ wire

* clear while the bias is off
* The ring stops with the bias, so the flops would keep an open gate through reset. q1 and open are
* pulled low and m2 high, which cuts every pull-up that could fight them whatever level the clock stopped at.
XMrp clear bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1   $ minimum, static
XMrn clear bias_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XMrq q1 clear vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XMrm m2 bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1   $ m2's pull-down is already off with q1 low
XMro open clear vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1   $ XM4pd is off with m2 high
Cclear clear vss 1f   $ wire

* gate
XMgpc gate_b clkd vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1   $ single pull-up against two in series
XMgpo gate_b open vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1
XMgnc gate_b clkd gaten vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1   $ clock at the output node, open settles long before
XMgno gaten open vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
Cgate gate_b vss 1f   $ wire

* buffer, fanout of about three a stage
XMb1p buf1 gate_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 nf=1   $ p/n ratios give equal rise and fall delay through the chain
XMb1n buf1 gate_b vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1
Cbuf1 buf1 vss 1f   $ wire
XMb2p buf2 buf1 vdd vdd sky130_fd_pr__pfet_01v8 w=9.6 l=0.15 ad=2.784 as=2.784 pd=19.78 ps=19.78 nf=1
XMb2n buf2 buf1 vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98 nf=1
Cbuf2 buf2 vss 2f   $ wire
XMb3p out buf2 vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 nf=1   $ about 100 ps edges into 250 fF
XMb3n out buf2 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
Cout out vss 3f   $ wire
.ends cgate
