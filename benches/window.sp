* Select window and injection, ring through refbuf and line with div8, 100 MHz reference, schematic
.include "header.spice"
.include "design.spice"
.option method=trap

* band and code come in as parameters (run.py --param band=5 --param code=64)
.param b0={floor(band/1)-2*floor(band/2)} b1={floor(band/2)-2*floor(band/4)} b2={floor(band/4)}
.param c0={floor(code/1)-2*floor(code/2)} c1={floor(code/2)-2*floor(code/4)} c2={floor(code/4)-2*floor(code/8)}
.param c3={floor(code/8)-2*floor(code/16)} c4={floor(code/16)-2*floor(code/32)} c5={floor(code/32)-2*floor(code/64)}
.param c6={floor(code/64)}

* supplies
Vbuf vddb 0 {vdd}
Vdiv vddv 0 {vdd}
Vline vddl 0 {vdd}
Vdac vdda 0 {vdd}
Vlogic vdd 0 {vdd}

* logic inputs through standard cells
* rst_n is released 400 ps after the reference's second falling edge, as the logic would.
Vk0 k0 0 {b0*vdd}
Vk1 k1 0 {b1*vdd}
Vk2 k2 0 {b2*vdd}
Vc0 cc0 0 {c0*vdd}
Vc1 cc1 0 {c1*vdd}
Vc2 cc2 0 {c2*vdd}
Vc3 cc3 0 {c3*vdd}
Vc4 cc4 0 {c4*vdd}
Vc5 cc5 0 {c5*vdd}
Vc6 cc6 0 {c6*vdd}
Ven cen 0 {vdd}
Vinj cinj 0 {vdd}
Vcal ccal 0 pwl(0 0 80n 0 80.1n {vdd})
Vrst crst 0 pwl(0 0 17.9n 0 18n {vdd})
Xk0 k0 0 0 vdd vdd band0 sky130_fd_sc_hd__buf_2
Xk1 k1 0 0 vdd vdd band1 sky130_fd_sc_hd__buf_2
Xk2 k2 0 0 vdd vdd band2 sky130_fd_sc_hd__buf_2
Xd0 cc0 0 0 vdd vdd d0 sky130_fd_sc_hd__buf_2
Xd1 cc1 0 0 vdd vdd d1 sky130_fd_sc_hd__buf_2
Xd2 cc2 0 0 vdd vdd d2 sky130_fd_sc_hd__buf_2
Xd3 cc3 0 0 vdd vdd d3 sky130_fd_sc_hd__buf_2
Xd4 cc4 0 0 vdd vdd d4 sky130_fd_sc_hd__buf_2
Xd5 cc5 0 0 vdd vdd d5 sky130_fd_sc_hd__buf_2
Xd6 cc6 0 0 vdd vdd d6 sky130_fd_sc_hd__buf_2
Xen cen 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
Xinj cinj 0 0 vdd vdd inj_en sky130_fd_sc_hd__buf_2
Xcal ccal 0 0 vdd vdd cal sky130_fd_sc_hd__buf_2
Xrst crst 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_2

* reference, 100 MHz through 50 ohm
Vref refsrc 0 pulse(0 {vdd} 2.45n 100p 100p 4.9n 10n)
Rref refsrc ref_in 50
Cpad ref_in 0 20f

* loop
Xdac d0 d1 d2 d3 d4 d5 d6 en vbn vbp vtn vtp vdda 0 dac
Xline mux_out ring vbn vbp band0 band1 band2 vddl 0 line
Xrefbuf ref_in ring sel inj_en cal mux_out tdc_start tdc_stop clk_ref vddb 0 refbuf
Xdiv8 ring rst_n clk_ref sel clk_div vddv 0 div8

* next-stage loads
Cgate mux_out 0 8f
Cstart tdc_start 0 10f
Cstop tdc_stop 0 10f
Cclk_ref clk_ref 0 5f
Cclk_div clk_div 0 5f

.ic v(mux_out)=0
.tran 5p 96n

.control
run
wrdata window.txt v(ring) v(mux_out) v(sel) v(xrefbuf.ref) v(tdc_start) v(tdc_stop) v(clk_div) v(rst_n) v(cal)

* window around the reference edge at 72.5 ns, injection settled
meas tran sel_up when v(sel)=0.9 rise=1 td=66n
let from = sel_up - 800p
meas tran ring_down when v(ring)=0.9 fall=1 td=$&from
meas tran ring_up when v(ring)=0.9 rise=1 td=$&sel_up
meas tran sel_down when v(sel)=0.9 fall=1 td=$&sel_up
meas tran ring_next when v(ring)=0.9 fall=1 td=$&ring_up
meas tran ref_up when v(xrefbuf.ref)=0.9 rise=1 td=$&sel_up
meas tran mux_up when v(mux_out)=0.9 rise=1 td=$&sel_up
meas tran pass_up when v(xrefbuf.pass)=0.9 rise=1 td=$&sel_up
meas tran stay_up when v(xrefbuf.stay)=0.9 rise=1 td=$&sel_up
let sel_to_pass_ps = (pass_up - sel_up) / 1p
meas tran start_up when v(tdc_start)=0.9 rise=1 td=$&from
meas tran stop_up when v(tdc_stop)=0.9 rise=1 td=$&sel_up
let open_ps = (sel_up - ring_down) * 1e12
let close_ps = (sel_down - ring_up) * 1e12
let mux_close_ps = (stay_up - ring_up) * 1e12
let margin_ps = (ring_next - sel_down) * 1e12
let ref_after_ring_ps = (ref_up - ring_up) * 1e12
let mux_after_ref_ps = (mux_up - ref_up) * 1e12
let mux_after_ring_ps = (mux_up - ring_up) * 1e12
let start_path_ps = (start_up - ring_up) * 1e12
let stop_path_ps = (stop_up - ref_up) * 1e12
let start_stop_skew_ps = start_path_ps - stop_path_ps

* free-running edge before the window, ring to mux_out
let before = sel_up - 2.2n
meas tran ring_free when v(ring)=0.9 rise=1 td=$&before
meas tran mux_free when v(mux_out)=0.9 rise=1 td=$&ring_free
meas tran ring_free_down when v(ring)=0.9 fall=1 td=$&ring_free
meas tran mux_free_down when v(mux_out)=0.9 fall=1 td=$&ring_free_down
let ring_to_mux_rise_ps = (mux_free - ring_free) * 1e12
let ring_to_mux_fall_ps = (mux_free_down - ring_free_down) * 1e12

* calibration, both starts from the reference edge at 92.5 ns
meas tran cal_ref when v(xrefbuf.ref)=0.9 rise=1 td=90n
meas tran cal_start when v(tdc_start)=0.9 rise=1 td=88n
meas tran cal_stop when v(tdc_stop)=0.9 rise=1 td=90n
let cal_skew_ps = (cal_start - cal_stop) * 1e12

* ring period and supply currents over two reference periods
meas tran period_a when v(ring)=0.9 rise=2 td=$&sel_down
meas tran period_b when v(ring)=0.9 rise=6 td=$&sel_down
let ring_mhz = 4 / (period_b - period_a) / 1e6
meas tran i_refbuf avg i(vbuf) from=50n to=70n
meas tran i_div8 avg i(vdiv) from=50n to=70n
meas tran i_line avg i(vline) from=50n to=70n
let refbuf_ua = -i_refbuf * 1e6
let div8_ua = -i_div8 * 1e6
let line_ua = -i_line * 1e6

echo "results"
print ring_mhz open_ps close_ps margin_ps ref_after_ring_ps mux_after_ref_ps mux_after_ring_ps
print ring_to_mux_rise_ps ring_to_mux_fall_ps start_path_ps stop_path_ps start_stop_skew_ps cal_skew_ps
print refbuf_ua div8_ua line_ua sel_to_pass_ps mux_close_ps
.endc
.end
