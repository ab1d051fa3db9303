* tdc_tap: tap delay, stop path and trim step of the flash TDC
* defaults, before the header so that --param overrides them
.param it=35u code=8
.include "header.spice"
.include "design.spice"

.param bit0={vdd*(code-2*floor(code/2))}
.param bit1={vdd*(floor(code/2)-2*floor(code/4))}
.param bit2={vdd*(floor(code/4)-2*floor(code/8))}
.param bit3={vdd*floor(code/8)}

Vdd vdd 0 {vdd}
Vtdc vdd_tdc 0 {vdd}
Vhalf half 0 {vdd/2}

* replica bias, as the DAC makes it
Itn vdd vtn {it}
XDn vtn vtn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
Itp vtp 0 {it}
XDp vtp vtp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1

* a stop alone clears the flops, then start and stop arrive together
Vstart start_src 0 pwl(0 0 3n 0 3.08n {vdd})
Vstop stop_src 0 pwl(0 0 0.5n 0 0.58n {vdd} 1.5n {vdd} 1.58n 0 3n 0 3.08n {vdd})
Rstart start_src start_a 50
Rstop stop_src stop_a 50
Xbstart start_a 0 0 vdd vdd start sky130_fd_sc_hd__buf_4
Xbstop stop_a 0 0 vdd vdd stop sky130_fd_sc_hd__buf_4

* trim bits
Vt0 t0_src 0 {bit0}
Vt1 t1_src 0 {bit1}
Vt2 t2_src 0 {bit2}
Vt3 t3_src 0 {bit3}
Xbt0 t0_src 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_2
Xbt1 t1_src 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_2
Xbt2 t2_src 0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_2
Xbt3 t3_src 0 0 vdd vdd trim3 sky130_fd_sc_hd__buf_2

Xtdc start stop trim0 trim1 trim2 trim3 vtn vtp q0 q1 q2 q3 q4 q5 q6 q7 q8 vdd_tdc 0 tdc

* bridge loads
Cq0 q0 0 5f
Cq1 q1 0 5f
Cq2 q2 0 5f
Cq3 q3 0 5f
Cq4 q4 0 5f
Cq5 q5 0 5f
Cq6 q6 0 5f
Cq7 q7 0 5f
Cq8 q8 0 5f

.option method=trap
.control
set wr_singlescale
let cells = vector(16)
foreach trimcode 8 0 1 2 3 4 5 6 7 9 10 11 12 13 14 15
  alterparam code = $trimcode
  reset
  tran 1p 6n
  let half = v(half)[0]
  meas tran t_start when v(start)=half rise=1
  meas tran t_stop when v(stop)=half rise=2
  meas tran t1 when v(xtdc.tap1)=half rise=1
  meas tran t2 when v(xtdc.tap2)=half rise=1
  meas tran t3 when v(xtdc.tap3)=half rise=1
  meas tran t4 when v(xtdc.tap4)=half rise=1
  meas tran t5 when v(xtdc.tap5)=half rise=1
  meas tran t6 when v(xtdc.tap6)=half rise=1
  meas tran t7 when v(xtdc.tap7)=half rise=1
  meas tran t8 when v(xtdc.tap8)=half rise=1
  meas tran t_clk when v(xtdc.clk)=half rise=2
  meas tran t_q0 when v(q0)=half rise=1 td=3n
  let cell5 = (t5 - t4) * 1e12
  let cells[$trimcode] = cell5
  echo "trim_code = $trimcode cell5_ps = $&cell5"
  if $trimcode = 8
    let tap_ps = (t4 - t1 + t8 - t5) / 6 * 1e12
    let first_ps = (t1 - t_start) * 1e12
    let clk_ps = (t_clk - t_stop) * 1e12
    let clk_in_taps = (t_clk - t_stop - (t4 - t_start)) / (tap_ps * 1e-12)
    let q0_delay_ps = (t_q0 - t_stop) * 1e12
    let cell5_in_taps = cell5 / tap_ps
    let cell6_ps = (t6 - t5) * 1e12
    let clk_after_tap5_ps = (t_clk - t_stop - t5 + t_start) * 1e12
    print tap_ps first_ps clk_ps clk_in_taps clk_after_tap5_ps q0_delay_ps cell5_in_taps cell6_ps
    print (t2-t1)*1e12 (t3-t2)*1e12 (t4-t3)*1e12 (t7-t6)*1e12 (t8-t7)*1e12
  end
end

* trim steps, code by code
let trim_range_ps = cells[15] - cells[0]
let trim_lsb_ps = trim_range_ps / 15
let steps = cells[1,15] - cells[0,14]
let smallest_step_ps = vecmin(steps)
let largest_step_ps = vecmax(steps)
print trim_range_ps trim_lsb_ps smallest_step_ps largest_step_ps
.endc
.end
