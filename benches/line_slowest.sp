* Ring bottom speed, band 0 at code 0, ring through refbuf, schematic
.include "header.spice"
.include "design.spice"
.option method=trap

Vline vddl 0 {vdd}
Vdac vdda 0 {vdd}
Vbuf vddb 0 {vdd}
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

* reference held low, injection and calibration off
Vref refsrc 0 0
Rref refsrc ref_in 50

Xdac d0 d1 d2 d3 d4 d5 d6 en vbn vbp vtn vtp vdda 0 dac
Xline mux_out ring vbn vbp band0 band1 band2 vddl 0 line
Xrefbuf ref_in ring 0 0 0 mux_out tdc_start tdc_stop clk_ref vddb 0 refbuf
Xdiv8 ring vdd clk_ref window clk_div vdd 0 div8
Xcgate mux_out 0 vdd clk_out vdd 0 cgate

* wire between blocks and the logic's inputs
Cw_mux mux_out 0 8f
Cw_ring ring 0 6f
Cw_window window 0 3f
Cw_start tdc_start 0 4f
Cw_stop tdc_stop 0 4f
Cw_clk_ref clk_ref 0 4f
Cw_clk_div clk_div 0 2f
Cout clk_out 0 250f

.ic v(mux_out)=0
.tran 15p 50n 0 25p

.control
run
meas tran t4 when v(ring)=0.9 rise=4
meas tran t10 when v(ring)=0.9 rise=10
meas tran il avg i(vline) from=t4 to=t10
meas tran id avg i(vdac) from=t4 to=t10
meas tran vn avg v(vbn) from=t4 to=t10
meas tran vp avg v(vbp) from=t4 to=t10
meas tran mux_ps trig v(ring) val=0.9 fall=6 targ v(mux_out) val=0.9 fall=6
meas tran rise_ps trig v(ring) val=0.36 rise=6 targ v(ring) val=1.44 rise=6
meas tran fall_ps trig v(ring) val=1.44 fall=6 targ v(ring) val=0.36 fall=6
let f_mhz = 6e-6 / (t10 - t4)
let line_mw = -il * v(vddl)[0] * 1e3
let dac_mw = -id * v(vdda)[0] * 1e3
let mux = mux_ps * 1e12
let rise = rise_ps * 1e12
let fall = fall_ps * 1e12
echo "f_mhz = $&f_mhz"
echo "line_mw = $&line_mw"
echo "dac_mw = $&dac_mw"
echo "vbn = $&vn"
echo "vbp = $&vp"
echo "mux_fall_ps = $&mux"
echo "ring_rise_ps = $&rise"
echo "ring_fall_ps = $&fall"
.endc
.end
