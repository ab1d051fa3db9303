* Tutvane divide-by-8 and select window, TSPC, clocked on the ring's rising edges

* toggle cell
* Stage 2 is forced low by hold rather than forcing q, so a release with clk high leaves q alone.
.subckt div8_toggle clk q hold vdd vss
XM1 n1 q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1   $ near-minimum TSPC cell
XM2 x clk n1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XM3 x q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XM4 y clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XM5 y x n2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nf=1   $ stacked, sets the clock-to-q delay
XM6 n2 clk vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nf=1
XM7 q y vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 nf=1   $ q drives the next cell's clock, the latch and the window gate
XM8 q y n3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XM9 n3 clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XMr y hold vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1   $ beats the precharge device by about 2.5 to 1
Cx x vss 1f   $ wire
Cy y vss 1f   $ wire
Cq q vss 2f   $ wire
.ends div8_toggle

.subckt div8 clk rst_n ref_sync sel clk_div vdd vss

* ripple counter
* The chain counts down and reaches 000 on the seventh rising edge. A ripple chain never passes
* through 000 on the way to another state, so the decode below is glitch free.
Xbit0 clk count0 hold vdd vss div8_toggle
Xbit1 count0 count1 hold vdd vss div8_toggle
Xbit2 count1 count2 hold vdd vss div8_toggle

* low-phase latch of count0
* late follows not count0 while clk is low and is pulled low as soon as count0 rises, so it rises on
* the falling edge after the count reaches 000 and falls on the eighth rising edge.
XMla1 la1 count0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1   $ stacked pull-up, opens the window
XMla2 late clk la1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1   $ clk switches last, next to the output
XMla3 late count0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1   $ closes the window
Clate late vss 1f   $ wire

* upper count bits at zero
XMz1 z1 count1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1   $ settles a half period before the window opens, minimum
XMz2 upper_zero count2 z1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XMz3 upper_zero count1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XMz4 upper_zero count2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
Cupper_zero upper_zero vss 1f   $ wire

* window gate
* wide_b = not(hold + late.upper_zero), one gate between the latch and the driver
XMgh wide_b hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XMgl wide_b late gn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1   $ late next to the output
XMgz gn upper_zero vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XMph gp hold vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XMpl wide_b late gp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1   $ closing edge, two-high with the hold device
XMpz wide_b upper_zero gp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
Cwide_b wide_b vss 1f   $ wire

* window driver
XMd2p sel wide_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1   $ refbuf's flop, precharge and start gate, about 20 fF with wire
XMd2n sel wide_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
Csel sel vss 3f   $ wire

* restart latch
* hold is asserted by rst_n low and cleared by the first ref_sync rise after release.
XMh1 hold rst_n h1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1   $ release path sets how soon the window closes on restart
XMh2 h1 ref_sync vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XMh3 h1 hold_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XMh4 hold rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XMh5 hold ref_sync h2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XMh6 h2 hold_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XMh7 hold_b hold vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1
XMh8 hold_b hold vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
Chold hold vss 2f   $ wire
Chold_b hold_b vss 1f   $ wire

* divided clock
XMc1 clk_div count2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XMc2 clk_div count2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
Cclk_div clk_div vss 2f   $ wire
.ends div8
