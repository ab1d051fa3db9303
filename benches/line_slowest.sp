* Ring bottom speed, band 0 at code 0, schematic
.include "header.spice"
.include "design.spice"
.option method=trap

Vline vddl 0 {vdd}
Vdac vdda 0 {vdd}
Vlogic vdd 0 {vdd}

* band and code inputs through standard cells
Vk0 k0 0 0
Vk1 k1 0 0
Vk2 k2 0 0
Vc0 c0 0 0
Vc1 c1 0 0
Vc2 c2 0 0
Vc3 c3 0 0
Vc4 c4 0 0
Vc5 c5 0 0
Vc6 c6 0 0
Ven cen 0 {vdd}
Xk0 k0 0 0 vdd vdd band0 sky130_fd_sc_hd__buf_2
Xk1 k1 0 0 vdd vdd band1 sky130_fd_sc_hd__buf_2
Xk2 k2 0 0 vdd vdd band2 sky130_fd_sc_hd__buf_2
Xb0 c0 0 0 vdd vdd d0 sky130_fd_sc_hd__buf_2
Xb1 c1 0 0 vdd vdd d1 sky130_fd_sc_hd__buf_2
Xb2 c2 0 0 vdd vdd d2 sky130_fd_sc_hd__buf_2
Xb3 c3 0 0 vdd vdd d3 sky130_fd_sc_hd__buf_2
Xb4 c4 0 0 vdd vdd d4 sky130_fd_sc_hd__buf_2
Xb5 c5 0 0 vdd vdd d5 sky130_fd_sc_hd__buf_2
Xb6 c6 0 0 vdd vdd d6 sky130_fd_sc_hd__buf_2
Xbe cen 0 0 vdd vdd en sky130_fd_sc_hd__buf_2

Xdac d0 d1 d2 d3 d4 d5 d6 en vbn vbp vtn vtp vdda 0 dac
Xline mux_out ring vbn vbp band0 band1 band2 vddl 0 line

* multiplexer stand-in
* The ring path of the injection multiplexer with the reference side idle: a two-high
* stack into an output inverter, as the multiplexer is drawn.
XMm3 mux_b ring m3 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1
XMm4 m3 vdd 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1
XMm5 mp 0 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
XMm8 mux_b ring mp vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
XMo1 mux_out mux_b vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1
XMo2 mux_out mux_b 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
Cmux_b mux_b 0 6f   $ other gates and wire
Cmux mux_out 0 20f  $ clock gate and wire
Cring ring 0 13f    $ divider clock, start latch and wire

.ic v(mux_out)=0 v(ring)=0
.tran 10p 60n 0 10p

.control
run
meas tran t6 when v(ring)=0.9 rise=6
meas tran t16 when v(ring)=0.9 rise=16
meas tran il avg i(vline) from=t6 to=t16
meas tran id avg i(vdac) from=t6 to=t16
meas tran vn avg v(vbn) from=t6 to=t16
meas tran vp avg v(vbp) from=t6 to=t16
meas tran vs avg v(vddl) from=t6 to=t16
let f_mhz = 10e-6 / (t16 - t6)
let line_mw = -il * vs * 1e3
let dac_mw = -id * vs * 1e3
echo "f_mhz = $&f_mhz"
echo "line_mw = $&line_mw"
echo "dac_mw = $&dac_mw"
echo "vbn = $&vn"
echo "vbp = $&vp"
.endc
.end
