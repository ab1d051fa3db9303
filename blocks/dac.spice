* Tutvane bias and 7-bit current DAC for the delay line
.subckt dac d0 d1 d2 d3 d4 d5 d6 en vbn vbp vtn vtp vdd vss

* enable
XMenp en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XMenn en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* beta multiplier
XMb1 ngate ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1   $ diode, W/L 2 sets the current with the resistor
XMb2 pgate ngate nsrc vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 m=4 mult=4   $ four times XMb1
* A third of the reference resistor is poly and the rest is an NMOS in triode with its gate on vdd.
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
XMo6 nref en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* unit reference
* nref carries the gates of 247 sink units (about 1.8 pF). We run the reference 30 times the unit
* current so the bias settles within about 80 ns of enable, and the per-unit ratio stays 1:2.
XMr1 nref pgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=30 mult=30   $ 30 pgate units, about 15 uA to charge the sink gates
XMr2 nref nref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=60 mult=60   $ twice XMr1, so each NMOS unit carries half a pgate unit
Cnref nref vss 2f   $ wire

* floor and bits
* NMOS sinks with series switches into the PMOS diode. Each tail sits a switch drop below vbp,
* far above the sink's saturation voltage at every corner, and no steering reference is needed.
XMfl vbp nref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=120 mult=120   $ floor, 120 units
XMu0 tail0 nref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1   $ L = 2 um units, the same as the reference
XMk0 vbp d0 tail0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1   $ series switch, the bit alone decides the branch
XMu1 tail1 nref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=2 mult=2
XMk1 vbp d1 tail1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XMu2 tail2 nref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=4 mult=4
XMk2 vbp d2 tail2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XMu3 tail3 nref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=8 mult=8
XMk3 vbp d3 tail3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XMu4 tail4 nref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=16 mult=16
XMk4 vbp d4 tail4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XMu5 tail5 nref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=32 mult=32
XMk5 vbp d5 tail5 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XMu6 tail6 nref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=64 mult=64
XMk6 vbp d6 tail6 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1

* line bias
XMdp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1   $ sums floor and bits, a 13th of the line's starve PMOS
XMmp vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1   $ copies the sum 1:1 into the vbn diode
XMdn vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.25 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 nf=1   $ a 13th of the line's starve NMOS
Cvbn vbn vss 2f   $ wire
Cvbp vbp vss 2f   $ wire

* bias decoupling
* The line's starve gates see its switching through their gate-drain overlap, and the
* diodes alone hold vbn and vbp only through about 1 mS, so each gets a MIM to its rail.
XCdn vbn vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20   $ about 0.8 pF
XCdp vbp vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* tap replica
XMrp vtn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.25 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1   $ sets I_t against XMdp
XMtn vtn vtn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1   $ as the TDC's starve NMOS
XMrn vtp vtn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XMtp vtp vtp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1   $ as the TDC's starve PMOS
Cvtn vtn vss 2f   $ wire
Cvtp vtp vss 2f   $ wire
.ends dac
