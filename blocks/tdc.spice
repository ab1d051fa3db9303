* tdc: eight-tap flash TDC with a trimmed centre flop

* Tunable delay cell. Both slow transitions carry the rising start, so the
* clear (falling start) runs through unstarved devices and resets the line fast.
.subckt tdc_cell in out mid vtn vtp vdd vss
* first stage, pull-down starved
XP1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ only resets mid, minimum
XN1 mid in tail_n vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ switch, 2x minimum for 4 I_t
XN3 tail_n vtn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 m=4 mult=4 $ control pair, each the size of the vtn diode, so 4 I_t

* second stage, pull-up starved
XN2 out mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ only resets out, minimum
XP2 out mid tail_p vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1 $ switch, twice XN1 so it is on early as mid falls
XP3 tail_p vtp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 m=4 mult=4 $ control pair, each the size of the vtp diode, so 4 I_t

.ends tdc_cell

* Centre cell, the same as tdc_cell with a faster first stage. The extra first
* stage current pays for the idle load of the trim devices on its output, so the
* trimmed cell is close to one tap plus half the trim range at mid code.
.subckt tdc_centre_cell in out mid vtn vtp vdd vss
* first stage, pull-down starved
XP1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ only resets mid, minimum
XN1 mid in tail_n vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1 $ switch, 2x for the wider tail
XN3 tail_n vtn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 m=16 mult=16 $ 16 I_t, pays for the idle trim load

* second stage, pull-up starved
XN2 out mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ only resets out, minimum
XP2 out mid tail_p vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1 $ as tdc_cell
XP3 tail_p vtp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 m=4 mult=4 $ 4 I_t as tdc_cell, so the trim step follows the taps

.ends tdc_centre_cell

* Positive-edge TSPC flop with a static output inverter
.subckt tdc_tspc d clk q vdd vss
* stage one, follows d while clk is low
XA1 a d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ the input pair senses a slow starved edge, so its mismatch is the centre flop's largest
XA2 x clk a vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 nf=1
XA3 x d vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nf=1 $ 3x minimum, as the nmos mismatch is twice the pmos one at minimum size

* stage two, precharged while clk is low
XB1 y clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 nf=1
XB2 y x b vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nf=1 $ stacked pair at 2x, else y falls too slowly to decide a late tap when hot
XB3 b clk vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nf=1

* keeper
* A late d can leave y half discharged with nothing driving it. The keeper
* pulls y on down once y starts to fall. Very near the threshold y can still
* hang near mid-rail for a few ns (q4 at 0.8 to 1.0 V 5 ns after the stop at tt
* in the offset bench), so the logic can sample an undecided level. Its gate
* is an inverter on y, which is low at every clock edge. On qb it kept the last
* reading, and a flop that had read zero could read zero again with d high.
XE3 yb y vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XE2 yb y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XE1 y yb b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ footed by the clocked device, so it never fights the precharge and can be strong

* stage three, holds while clk is low
XC1 qb y vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 nf=1
XC2 qb clk c vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 nf=1 $ stacked pair
XC3 c y vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 nf=1

* output inverter
XD1 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ drives the bridge and a few fF of wire
XD2 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
.ends tdc_tspc

.subckt tdc start stop trim0 trim1 trim2 trim3 vtn vtp q0 q1 q2 q3 q4 q5 q6 q7 q8 vdd vss
* start line
Xcell1 start tap1 mid1 vtn vtp vdd vss tdc_cell
Xcell2 tap1 tap2 mid2 vtn vtp vdd vss tdc_cell
Xcell3 tap2 tap3 mid3 vtn vtp vdd vss tdc_cell
Xcell4 tap3 tap4 mid4 vtn vtp vdd vss tdc_cell
Xcell5 tap4 tap5 mid5 vtn vtp vdd vss tdc_centre_cell
Xcell6 tap5 tap6 mid6 vtn vtp vdd vss tdc_cell
Xcell7 tap6 tap7 mid7 vtn vtp vdd vss tdc_cell
Xcell8 tap7 tap8 mid8 vtn vtp vdd vss tdc_cell

* trim load on the centre tap
* PMOS gate capacitors with the gate on the tap and source and drain on the bit.
* A high bit inverts the channel for the whole rising edge up to vdd - Vt, a low
* bit leaves only overlap and depletion charge. The bits are weighted by width at
* one length, so each bit's overlap scales with its channel. Through the core's
* inv_1 a wide bit's line still rises with the tap and loses part of its weight,
* so the carry from 7 to 8 shortens the cell (doc/notes/tdc_trim_rail.md).
XT0 trim0 tap5 trim0 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.36 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ LSB, about 7 to 14 ps at the lock codes
XT1 trim1 tap5 trim1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.36 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1
XT2 trim2 tap5 trim2 vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.36 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 nf=1
XT3 trim3 tap5 trim3 vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.36 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 nf=1 m=2 mult=2 $ MSB, two fingers; range about 0.9 taps

* stop delay
* Four replica cells, each loaded as a tap is by a flop's input and its wire, stand in
* for the start line up to tap 4. The first clock inverter pulls clk_b down through a
* starved pair as a tap does, so the whole stop delay follows the transistors and I_t and
* none of it follows the passives' corner. The clock inverters are kept fast and the
* fourth replica cell takes their place, because their share of the stop delay does not
* track the taps. With three cells the ff_hot threshold lay about 90 ps later than ss_cold's.
Xrep1 stop rep1 rep_mid1 vtn vtp vdd vss tdc_cell
Xrep2 rep1 rep2 rep_mid2 vtn vtp vdd vss tdc_cell
Xrep3 rep2 rep3 rep_mid3 vtn vtp vdd vss tdc_cell
Xrep4 rep3 rep rep_mid4 vtn vtp vdd vss tdc_cell
XLp1 vdd rep1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ as XA1 of a flop
XLn1 vss rep1 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nf=1 $ as XA3 of a flop
XLp2 vdd rep2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XLn2 vss rep2 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nf=1
XLp3 vdd rep3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XLn3 vss rep3 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nf=1

* clock buffer
XK1 clk_b rep vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ only resets clk_b
XK2 clk_b rep clk_tail vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1 $ switch, as wide as the centre cell's
XK5 clk_tail vtn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 m=5 mult=5 $ 5 I_t, the share of the stop delay that centres the trim at every corner
XCclk vss clk_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ gate capacitor, about 1 fF
XK3 clk clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 m=2 mult=2 $ nine flop clocks, about 35 fF
XK4 clk clk_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 m=2 mult=2

* sampling flops
Xflop0 tap1 clk q0 vdd vss tdc_tspc
Xflop1 tap2 clk q1 vdd vss tdc_tspc
Xflop2 tap3 clk q2 vdd vss tdc_tspc
Xflop3 tap4 clk q3 vdd vss tdc_tspc
Xflop4 tap5 clk q4 vdd vss tdc_tspc
Xflop5 tap6 clk q5 vdd vss tdc_tspc
Xflop6 tap7 clk q6 vdd vss tdc_tspc
Xflop7 tap8 clk q7 vdd vss tdc_tspc

* window flop, undelayed start at the undelayed stop
Xflop8 start stop q8 vdd vss tdc_tspc
.ends tdc
