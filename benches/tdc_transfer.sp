* tdc_transfer: count of ones against start-to-stop time, and the offset of the centre flop
.include "header.spice"
.include "design.spice"

.param it=40u code=8 step=25p
.param period=10n conversions=41
.param bit0={vdd*(code-2*floor(code/2))}
.param bit1={vdd*(floor(code/2)-2*floor(code/4))}
.param bit2={vdd*(floor(code/4)-2*floor(code/8))}
.param bit3={vdd*floor(code/8)}

Vdd vdd 0 {vdd}
Vtdc vdd_tdc 0 {vdd}
Vhalf half 0 {vdd/2}
Vstep stepsize 0 {step}
Vperiod periodsize 0 {period}

* replica bias, as the DAC makes it
Itn vdd vtn {it}
XDn vtn vtn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
Itp vtp 0 {it}
XDp vtp vtp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1

* The start runs one step slower than the stop, so the error (stop minus start)
* falls by one step a conversion from +20 steps to -20 steps. The start is
* cleared half a period after the stop, as the reference buffer does it.
Vstop stop_src 0 pulse(0 {vdd} 2n 80p 80p {period/2-80p} {period})
Vstart start_src 0 pulse(0 {vdd} {2n-20*step} 80p 80p {period/2-80p} {period+step})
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
tran 1p 412n 0 20p
let half = v(half)[0]
let step = v(stepsize)[0]
let period = v(periodsize)[0]

* read every conversion 1 ns after the stop and again just before the next one
let k = 0
let mismatches = 0
let threshold = 0
let last_q4 = 1
while k < 41
  let error_ps = (20 - k) * step * 1e12
  let t_read = 2.04n + k * period + 1n
  let t_hold = 2.04n + k * period + period - 0.1n
  let count = 0
  let held = 0
  let unsettled = 0
  meas tran level find v(q0) at=$&t_read
  meas tran level_late find v(q0) at=$&t_hold
  let count = count + (level gt half)
  let unsettled = unsettled + (abs(level - half) lt 0.8 * half)
  let held = held + (level_late gt half)
  meas tran level find v(q1) at=$&t_read
  meas tran level_late find v(q1) at=$&t_hold
  let count = count + (level gt half)
  let unsettled = unsettled + (abs(level - half) lt 0.8 * half)
  let held = held + (level_late gt half)
  meas tran level find v(q2) at=$&t_read
  meas tran level_late find v(q2) at=$&t_hold
  let count = count + (level gt half)
  let unsettled = unsettled + (abs(level - half) lt 0.8 * half)
  let held = held + (level_late gt half)
  meas tran level find v(q3) at=$&t_read
  meas tran level_late find v(q3) at=$&t_hold
  let count = count + (level gt half)
  let unsettled = unsettled + (abs(level - half) lt 0.8 * half)
  let held = held + (level_late gt half)
  meas tran level find v(q4) at=$&t_read
  meas tran level_late find v(q4) at=$&t_hold
  let count = count + (level gt half)
  let unsettled = unsettled + (abs(level - half) lt 0.8 * half)
  let held = held + (level_late gt half)
  let bit4 = level gt half
  meas tran level find v(q5) at=$&t_read
  meas tran level_late find v(q5) at=$&t_hold
  let count = count + (level gt half)
  let unsettled = unsettled + (abs(level - half) lt 0.8 * half)
  let held = held + (level_late gt half)
  meas tran level find v(q6) at=$&t_read
  meas tran level_late find v(q6) at=$&t_hold
  let count = count + (level gt half)
  let unsettled = unsettled + (abs(level - half) lt 0.8 * half)
  let held = held + (level_late gt half)
  meas tran level find v(q7) at=$&t_read
  meas tran level_late find v(q7) at=$&t_hold
  let count = count + (level gt half)
  let unsettled = unsettled + (abs(level - half) lt 0.8 * half)
  let held = held + (level_late gt half)
  meas tran window find v(q8) at=$&t_read
  let window_bit = window gt half
  if held ne count or unsettled gt 0
    let mismatches = mismatches + 1
    echo "conversion $&k unsettled = $&unsettled held = $&held"
  end
  if last_q4 eq 1 and bit4 eq 0 and threshold eq 0
    let threshold = 1
    let offset_ps = error_ps + step * 1e12 / 2
    let edge = k + 1
    meas tran t_stop when v(stop)=half rise=$&edge
    meas tran t_q4 when v(q4)=half fall=1
    let q4_delay_ps = (t_q4 - t_stop) * 1e12
  end
  let last_q4 = bit4
  echo "conversion $&k error_ps = $&error_ps count = $&count q8 = $&window_bit"
  let k = k + 1
end

* stop to output in the first conversion that clears q7
meas tran t_q7 when v(q7)=half fall=1
let edge = floor((t_q7 - 2n) / period) + 1
meas tran t_stop when v(stop)=half rise=$&edge
let q7_delay_ps = (t_q7 - t_stop) * 1e12
meas tran i_tdc avg i(Vtdc) from=2n to=412n

let supply_ua = -i_tdc * 1e6
let power_uw = supply_ua * half * 2
print offset_ps q4_delay_ps q7_delay_ps mismatches supply_ua power_uw
.endc
.end
