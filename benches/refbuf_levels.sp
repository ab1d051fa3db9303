* Ring to mux_out delay against the reference level, injection off, refbuf, line, dac and div8, schematic
.include "header.spice"
.include "design.spice"
.option method=trap

* band and code come in as parameters (run.py --param band=5 --param code=62)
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
Vinj cinj 0 0
Vcal ccal 0 0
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
.tran 5p 110n

.control
run

* sort the ring's edges by the reference level
* An edge counts only when the buffered reference holds one level from 300 ps before the
* ring edge to 50 ps after the mux_out edge, so no reference transition falls inside it.
let rise_high = 0
let rise_low = 0
let fall_high = 0
let fall_low = 0
let rise_high_n = 0
let rise_low_n = 0
let fall_high_n = 0
let fall_low_n = 0
let top = 0.95 * vdd
let bottom = 0.05 * vdd

let k = 1
while k <= 60
  let from = 25n
  meas tran ring_r when v(ring)=0.9 rise=$&k td=$&from
  meas tran mux_r when v(mux_out)=0.9 rise=1 td=$&ring_r
  meas tran ring_f when v(ring)=0.9 fall=$&k td=$&from
  meas tran mux_f when v(mux_out)=0.9 fall=1 td=$&ring_f

  let early = ring_r - 300p
  let late = mux_r + 50p
  meas tran ref_a find v(xrefbuf.ref) at=$&early
  meas tran ref_b find v(xrefbuf.ref) at=$&ring_r
  meas tran ref_c find v(xrefbuf.ref) at=$&late
  if (ref_a > top) and (ref_b > top) and (ref_c > top)
    let rise_high = rise_high + mux_r - ring_r
    let rise_high_n = rise_high_n + 1
  end
  if (ref_a < bottom) and (ref_b < bottom) and (ref_c < bottom)
    let rise_low = rise_low + mux_r - ring_r
    let rise_low_n = rise_low_n + 1
  end

  let early = ring_f - 300p
  let late = mux_f + 50p
  meas tran ref_a find v(xrefbuf.ref) at=$&early
  meas tran ref_b find v(xrefbuf.ref) at=$&ring_f
  meas tran ref_c find v(xrefbuf.ref) at=$&late
  if (ref_a > top) and (ref_b > top) and (ref_c > top)
    let fall_high = fall_high + mux_f - ring_f
    let fall_high_n = fall_high_n + 1
  end
  if (ref_a < bottom) and (ref_b < bottom) and (ref_c < bottom)
    let fall_low = fall_low + mux_f - ring_f
    let fall_low_n = fall_low_n + 1
  end
  let k = k + 1
end

let rise_ref_high_ps = rise_high / rise_high_n * 1e12
let rise_ref_low_ps = rise_low / rise_low_n * 1e12
let fall_ref_high_ps = fall_high / fall_high_n * 1e12
let fall_ref_low_ps = fall_low / fall_low_n * 1e12
let rise_skew_ps = rise_ref_high_ps - rise_ref_low_ps
let fall_skew_ps = fall_ref_high_ps - fall_ref_low_ps
let ref_level_skew_ps = max(abs(rise_skew_ps), abs(fall_skew_ps))
let period_skew_ps = rise_skew_ps + fall_skew_ps

* ring frequency and supply current over the same span
meas tran ring_first when v(ring)=0.9 rise=1 td=25n
meas tran ring_last when v(ring)=0.9 rise=61 td=25n
let ring_mhz = 60 / (ring_last - ring_first) / 1e6
meas tran i_refbuf avg i(vbuf) from=30n to=100n
let refbuf_ua = -i_refbuf * 1e6

echo "results"
print ring_mhz rise_high_n rise_low_n fall_high_n fall_low_n
print rise_ref_high_ps rise_ref_low_ps fall_ref_high_ps fall_ref_low_ps
print rise_skew_ps fall_skew_ps period_skew_ps ref_level_skew_ps refbuf_ua
.endc
.end
