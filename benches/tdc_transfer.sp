* tdc_transfer: count of ones against start-to-stop time, and the offset of the centre flop
* defaults, before the header so that --param overrides them
.param it=35u code=8 step=25p
.include "header.spice"
.include "design.spice"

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

* The count is read just before the next stop. A conversion whose outputs
* differ or sit between the rails 1 ns after the stop is counted as late.
let k = 0
let late_conversions = 0
let threshold = 0
let last_q4 = 1
let last_bits = unitvec(8) * 0
let thresholds = unitvec(8) * 9999
while k < 41
  let error_ps = (20 - k) * step * 1e12
  let edge = k + 1
  meas tran t_stop when v(stop)=half rise=$&edge
  let t_read = t_stop + 1n
  let t_hold = t_stop + period - 0.2n
  let count = 0
  let early = 0
  let unsettled = 0
  foreach bit 0 1 2 3 4 5 6 7
    meas tran level find v(q$bit) at=$&t_read
    meas tran level_late find v(q$bit) at=$&t_hold
    let early = early + (level gt half)
    let count = count + (level_late gt half)
    let unsettled = unsettled + (abs(level - half) lt 0.8 * half)
    let bit_now = level_late gt half
    if last_bits[$bit] eq 1 and bit_now eq 0 and thresholds[$bit] eq 9999
      let thresholds[$bit] = error_ps + step * 1e12 / 2
    end
    let last_bits[$bit] = bit_now
    if $bit eq 4
      let bit4 = bit_now
    end
  end
  meas tran window find v(q8) at=$&t_hold
  let window_bit = window gt half
  if early ne count or unsettled gt 0
    let late_conversions = late_conversions + 1
  end
  if last_q4 eq 1 and bit4 eq 0 and threshold eq 0
    let threshold = 1
    let offset_ps = error_ps + step * 1e12 / 2
    let from = t_stop - 0.1n
    meas tran t_q4 when v(q4)=half fall=1 td=$&from
    let q4_delay_ps = (t_q4 - t_stop) * 1e12
  end
  let last_q4 = bit4
  echo "conversion $&k error_ps = $&error_ps count = $&count q8 = $&window_bit late = $&unsettled"
  let k = k + 1
end

meas tran i_tdc avg i(Vtdc) from=2n to=412n

let supply_ua = -i_tdc * 1e6
let power_uw = supply_ua * half * 2
print offset_ps q4_delay_ps late_conversions supply_ua power_uw

* thresholds outside the sweep stay at 9999
foreach bit 0 1 2 3 4 5 6 7
  let threshold_q$bit = thresholds[$bit]
  print threshold_q$bit
end
.endc
.end
