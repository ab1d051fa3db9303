* Reference stopping high and low, refbuf, line, dac and div8 on transistors, divided edges counted, schematic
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
* rst_n restarts the divider for one reference cycle after each return of the reference, as the logic would.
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
Vcal ccal 0 0
Vrst crst 0 pwl(0 0 17.9n 0 18n {vdd} 117.9n {vdd} 118n 0 127.9n 0 128n {vdd} 217.9n {vdd} 218n 0 227.9n 0 228n {vdd}
+ 317.9n {vdd} 318n 0 327.9n 0 328n {vdd})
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

* reference through 50 ohm, 100 ps edges
* It runs, stops high at 52.5 ns (on its own edge) and at 150.9 ns (off its grid),
* then stops low at 247.5 ns (on its own edge) and at 344 ns (after a 1.5 ns pulse).
Vref refsrc 0 pwl(0 0 2.45n 0 2.55n {vdd} 7.45n {vdd} 7.55n 0 12.45n 0 12.55n {vdd} 17.45n {vdd} 17.55n 0 
+ 22.45n 0 22.55n {vdd} 27.45n {vdd} 27.55n 0 32.45n 0 32.55n {vdd} 37.45n {vdd} 37.55n 0 42.45n 0 
+ 42.55n {vdd} 47.45n {vdd} 47.55n 0 52.45n 0 52.55n {vdd} 117.45n {vdd} 117.55n 0 122.45n 0 122.55n {vdd} 
+ 127.45n {vdd} 127.55n 0 132.45n 0 132.55n {vdd} 137.45n {vdd} 137.55n 0 142.45n 0 142.55n {vdd} 
+ 147.45n {vdd} 147.55n 0 150.85n 0 150.95n {vdd} 217.45n {vdd} 217.55n 0 222.45n 0 222.55n {vdd} 
+ 227.45n {vdd} 227.55n 0 232.45n 0 232.55n {vdd} 237.45n {vdd} 237.55n 0 242.45n 0 242.55n {vdd} 
+ 247.45n {vdd} 247.55n 0 312.45n 0 312.55n {vdd} 317.45n {vdd} 317.55n 0 322.45n 0 322.55n {vdd} 
+ 327.45n {vdd} 327.55n 0 332.45n 0 332.55n {vdd} 337.45n {vdd} 337.55n 0 342.45n 0 342.55n {vdd} 
+ 343.95n {vdd} 344.05n 0 420n 0)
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
.tran 10p 400n

.control
run

* rising edges of clk_div in a 50 ns window after each stop, and the ring's frequency there
let above = v(clk_div) gt 0.9
let last = length(time) - 1
let later = time[1,last]
let div_rise = (above[1,last] - above[0,last - 1]) gt 0.5
let points = length(later)
let span = 50n
let starts = vector(4)
compose starts values 57.5n 155n 252.5n 349n

let k = 0
while k < 4
  let from = starts[k]
  let inside = (later gt from) and (later lt (from + span))
  let edges = mean(div_rise * inside) * points
  meas tran ring_first when v(ring)=0.9 rise=1 td=$&from
  meas tran ring_last when v(ring)=0.9 rise=33 td=$&from
  let ring_mhz = 32 / (ring_last - ring_first) / 1e6
  let expected = span * ring_mhz * 1e6 / 8
  if k = 0
    let edges_after_stop_high_1 = edges
    let ring_mhz_after_stop_high_1 = ring_mhz
    let expected_after_stop_high_1 = expected
  end
  if k = 1
    let edges_after_stop_high_2 = edges
    let ring_mhz_after_stop_high_2 = ring_mhz
    let expected_after_stop_high_2 = expected
  end
  if k = 2
    let edges_after_stop_low_1 = edges
    let ring_mhz_after_stop_low_1 = ring_mhz
    let expected_after_stop_low_1 = expected
  end
  if k = 3
    let edges_after_stop_low_2 = edges
    let ring_mhz_after_stop_low_2 = ring_mhz
    let expected_after_stop_low_2 = expected
  end
  let k = k + 1
end

echo "results"
print edges_after_stop_high_1 ring_mhz_after_stop_high_1 expected_after_stop_high_1
print edges_after_stop_high_2 ring_mhz_after_stop_high_2 expected_after_stop_high_2
print edges_after_stop_low_1 ring_mhz_after_stop_low_1 expected_after_stop_low_1
print edges_after_stop_low_2 ring_mhz_after_stop_low_2 expected_after_stop_low_2
wrdata refstop.txt v(ring) v(mux_out) v(sel) v(xrefbuf.ref) v(tdc_start) v(tdc_stop) v(clk_div) v(rst_n) v(cal)
.endc
.end
