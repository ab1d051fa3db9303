* Tutvane bias and 7-bit current DAC for the delay line
.subckt dac d0 d1 d2 d3 d4 d5 d6 en vbn vbp vtn vtp vdd vss

* enable
XMenp en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XMenn en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* beta multiplier
XMb1 ngate ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1   $ diode, W/L 2 sets the current with the resistor
XMb2 pgate ngate nsrc vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 m=4 mult=4   $ four times XMb1
* A quarter of the reference resistor is poly and the rest an NMOS in triode with its gate on vdd.
* The current then falls with mobility and supply as the line's drivers do, so the starve devices
* keep their share of the stage delay at 125 C. A poly resistor alone raises the current when hot.
XRb nsrc ntrack vss sky130_fd_pr__res_high_po w=0.35 l=1.6   $ fixed part
XMbt ntrack vdd vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nf=1   $ tracking part
XMb3 ngate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=17 mult=17   $ 17 units of 0.42/2
XMb4 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=17 mult=17
Cngate ngate vss 2f   $ wire
Cpgate pgate vss 2f   $ wire

* start-up
* A weak load holds kick high until the multiplier carries current, and kick then pulls pgate down.
XMs1 kick en_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1   $ weak load
XMs2 kick ngate vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XMs3 pgate kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XMs4 kick en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1   $ holds kick low while disabled

* off state
XMo1 pgate en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XMo2 vbn en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XMo3 vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XMo4 vtn en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XMo5 vtp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* unit reference
* nref carries the gates of 503 units (about 3.5 pF). We run the reference 60 times the unit
* current, so the bias settles well within the bias step after enable and nref recovers quickly
* from any kick of the bit switches. The per-unit ratio stays 1:2.
XMr1 nref pgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=60 mult=60   $ 60 pgate units, about 30 uA
XMr2 nref nref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=120 mult=120   $ twice XMr1, so each NMOS unit carries half a pgate unit
Cnref nref vss 2f   $ wire

* floor and bits
* NMOS sinks with series switches into the PMOS diode. Each tail sits a switch drop below vsum,
* far above the sink's saturation voltage at every corner, and no steering reference is needed.
* A second switch on the inverted bit steers the unit's current into a spill diode while the bit
* is low, so no sink ever leaves saturation. A sink whose tail falls to 0 V takes gate charge from
* nref, and nref (3.5 pF, weakly held) then holds every unit off by about an LSB for tens of ns.
* From bit 3 up the switch width follows the bit weight, so the gate charge that a carry throws
* into vsum is about that of a one-LSB step.
XMfl vsum nref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=120 mult=120   $ floor, 120 units
XMu0 tail0 nref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1   $ L = 2 um units, the same as the reference
XMk0 vsum d0 tail0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1   $ series switch, the bit alone decides the branch
XMj0 spill d0_b tail0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1   $ spill switch
XMi0p d0_b d0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1   $ inverts the bit, so the spill side breaks after the bit side makes
XMi0n d0_b d0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XMu1 tail1 nref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=2 mult=2
XMk1 vsum d1 tail1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XMj1 spill d1_b tail1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XMi1p d1_b d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XMi1n d1_b d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XMu2 tail2 nref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=4 mult=4
XMk2 vsum d2 tail2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XMj2 spill d2_b tail2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XMi2p d2_b d2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XMi2n d2_b d2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XMu3 tail3 nref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=8 mult=8
XMk3 vsum d3 tail3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XMj3 spill d3_b tail3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XMi3p d3_b d3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XMi3n d3_b d3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XMu4 tail4 nref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=16 mult=16
XMk4 vsum d4 tail4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XMj4 spill d4_b tail4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XMi4p d4_b d4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XMi4n d4_b d4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XMu5 tail5 nref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=32 mult=32
XMk5 vsum d5 tail5 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1
XMj5 spill d5_b tail5 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1
XMi5p d5_b d5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XMi5n d5_b d5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XMu6 tail6 nref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=64 mult=64
XMk6 vsum d6 tail6 vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 nf=1
XMj6 spill d6_b tail6 vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 nf=1
XMi6p d6_b d6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XMi6n d6_b d6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* spill held at vsum
* A bit's tail takes the level of the side it joins, and the charge it brings moves vsum, so spill
* must sit at vsum's level at every code. A small amplifier drives it there through XMsp. With the
* second floor the diode alone would sit below vsum, so XMsp always has current to add.
XMdv spill spill vdd vdd sky130_fd_pr__pfet_01v8 w=0.75 l=0.25 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 nf=1   $ half the sum's diode, keeps spill low in impedance
XMfs spill nref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=136 mult=136   $ second floor, over half of 247 units, so the diode alone would sit below vsum at code 127
XMsp spill spill_gate vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1   $ adds 13 to 200 units
XMat spill_tail pgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=4 mult=4   $ 2 uA
XMa1 spill_mirror spill spill_tail vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1   $ PMOS pair, vsum is down at 0.22 V at ss_cold
XMa2 spill_gate vsum spill_tail vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XMa3 spill_mirror spill_mirror vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XMa4 spill_gate spill_mirror vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
* Without this cap the loop through the spill node rings at ss_cold.
XCsp spill_gate vdd sky130_fd_pr__cap_mim_m3_1 w=5 l=5   $ about 50 fF
XMo6 spill_gate en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1   $ XMsp on while disabled, so spill starts high and no off sink leaves saturation
Cspill spill vss 2f   $ wire
Cspill_gate spill_gate vss 1f   $ wire

* line bias
* The sum goes into a small diode and is copied four times into the vbn diode and four times
* into an NMOS diode (nsum), which feeds the vbp diode four times again. The line's starve gates
* then hang on diodes of 4 and 16 times the sum's gm, so a code step settles within a few ns,
* where one diode of the sum on a MIM took 30 to 50 ns at ss_hot.
XMds vsum vsum vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1   $ sums floor and bits
XMms vbn vsum vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 m=4 mult=4
XMdn vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.25 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 nf=1 m=4 mult=4   $ each a 13th of a line starve NMOS
XMmc nsum vsum vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 m=4 mult=4
* nsum runs at a low overdrive, so its mirror stays saturated with vbp down at 0.2 V. A mirror
* from vbn itself leaves saturation at high codes and loses a fifth of the vbp current there.
XMdc nsum nsum vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 m=4 mult=4
XMmn vbp nsum vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 m=16 mult=16   $ 16 and not 18, which held ss_hot band 7 six codes lower, next to the rail of the band hop
XMdp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 m=16 mult=16   $ each a 13th of a line starve PMOS
Cvsum vsum vss 2f   $ wire
Cnsum nsum vss 2f   $ wire
Cvbn vbn vss 2f   $ wire
Cvbp vbp vss 2f   $ wire

* bias decoupling
* The line's starve gates see its switching through their gate-drain overlap. Without these the
* ring leaves about 18 mV of ripple on vbn at ss_hot, and larger MIMs slow the code steps.
XCdn vbn vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ about 0.2 pF
XCdp vbp vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* tap replica
XMrp vtn vsum vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.25 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1   $ sets I_t against XMds
XMtn vtn vtn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1   $ as the TDC's starve NMOS
XMrn vtp vtn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XMtp vtp vtp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1   $ as the TDC's starve PMOS
Cvtn vtn vss 2f   $ wire
Cvtp vtp vss 2f   $ wire
.ends dac
