* Loop error at the TDC centre threshold, reference injected at a searched offset, the whole core on transistors, schematic
* defaults, before the header so that --param overrides them
.param band=5 code=40 trim=8
.include "header.spice"
.include "design.spice"
.option method=trap

* The reference period is the ring's own eight periods (t8) from a first free-running run.
* Between cycles the control block moves the reference's delay, which sets the next cycle's
* error, and searches for the error where q4 changes.
.param t8=10n inj=0 rst_at=0.5n first=2.5n
.func bit(value, index) {vdd * (floor(value / pwr(2, index)) - 2 * floor(value / pwr(2, index + 1)))}
.func low_when(value, index) {vdd - bit(value, index)}

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* reference through 50 ohm, 100 ps edges
vref ref_source 0 pulse(0 {vdd} {first-50p} 100p 100p {t8/2-100p} {t8})
rref ref_source ref_in 50

* logic controls, active low at the core's interface cells
* The divider restart is released 500 ps after the second falling edge, while clk_ref is low.
vdac0 dac0_n 0 {low_when(code, 0)}
vdac1 dac1_n 0 {low_when(code, 1)}
vdac2 dac2_n 0 {low_when(code, 2)}
vdac3 dac3_n 0 {low_when(code, 3)}
vdac4 dac4_n 0 {low_when(code, 4)}
vdac5 dac5_n 0 {low_when(code, 5)}
vdac6 dac6_n 0 {low_when(code, 6)}
vband0 band0_n 0 {low_when(band, 0)}
vband1 band1_n 0 {low_when(band, 1)}
vband2 band2_n 0 {low_when(band, 2)}
vtrim0 trim0_n 0 {low_when(trim, 0)}
vtrim1 trim1_n 0 {low_when(trim, 1)}
vtrim2 trim2_n 0 {low_when(trim, 2)}
vtrim3 trim3_n 0 {low_when(trim, 3)}
vbias bias_en_n 0 0
vinj inj_en_n 0 {vdd - inj*vdd}
vcal cal_n 0 {vdd}
vgate gate_en_n 0 {vdd}
vrst rst_source 0 pwl(0 {vdd} {rst_at-50p} {vdd} {rst_at+50p} 0)
rrst rst_source div_rst_n_n 50

xcore ref_in dac0_n dac1_n dac2_n dac3_n dac4_n dac5_n dac6_n band0_n band1_n band2_n
+ trim0_n trim1_n trim2_n trim3_n bias_en_n inj_en_n cal_n div_rst_n_n gate_en_n
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 clk_ref clk_div clk_out vdda vddd 0 tutvane_core

* loads: the logic's inputs and the output pad
cload clk_out 0 250f
cl_clk_ref clk_ref 0 2f
cl_clk_div clk_div 0 2f
cl_q0 q0 0 2f
cl_q1 q1 0 2f
cl_q2 q2 0 2f
cl_q3 q3 0 2f
cl_q4 q4 0 2f
cl_q5 q5 0 2f
cl_q6 q6 0 2f
cl_q7 q7 0 2f
cl_q8 q8 0 2f

.ic v(xcore.mux_out)=0
.csparam first={first}
.csparam trim_code={trim}
.csparam vdd_level={vdd}

.control
let half = 0.5 * vdd_level

* free-running ring
tran 2p 30n 0 10p
meas tran free_a when v(xcore.mux_out)=half rise=6
meas tran free_b when v(xcore.mux_out)=half rise=18
let t8 = (free_b - free_a) * 8 / 12
let ring_mhz = 8e-6 / t8

* Restart on the third edge, then ten searched cycles. Cycles 1 and 2 settle at zero, 3 and 4
* bracket the threshold at -60 and +60 ps, and 5 to 10 halve the bracket.
alterparam t8 = $&t8
alterparam inj = 1
let rst_at = first + 1.5 * t8 + 0.5n
alterparam rst_at = $&rst_at
set period = "$&t8"
let pause = first + 2.75 * t8
let tstop = first + 12.8 * t8
reset
stop when time > $&pause
tran 2p $&tstop 0 10p

* the run's own plot holds the search from here on
let t8 = $period
let cycles = 10
let width = t8 / 2 - 100p
let shift = 0
let natural = 0
let below = -60p
let above = 60p
let found_below = 0
let found_above = 0
let start_path = 0
let stop_path = 0
let ring_to_mux = 0
let ref_to_mux = 0
let k = 1
while k le cycles

  * move the next edge so that its cycle's error is the target
  let target = 0
  if k eq 3
    let target = -60p
  end
  if k eq 4
    let target = 60p
  end
  if k gt 4
    let target = (below + above) / 2
  end
  let previous = shift
  let shift = shift + natural - target
  let delay = first - 50p + shift
  alter @vref[pulse] = [ 0 $&vdd_level $&delay 100p 100p $&width $&t8 ]
  delete all
  let pause = first + (k + 2.75) * t8
  stop when time > $&pause
  resume

  * error at the multiplexer and the centre flop
  let edge = first + (k + 2) * t8 + shift
  let from = edge - 1n
  meas tran sel_up when v(xcore.sel)=half rise=1 td=$&from
  meas tran ring_up when v(xcore.ring)=half rise=1 td=$&sel_up
  meas tran mux_up when v(xcore.mux_out)=half rise=1 td=$&sel_up
  meas tran ring_free when v(xcore.ring)=half rise=3 td=$&ring_up
  meas tran mux_free when v(xcore.mux_out)=half rise=1 td=$&ring_free
  meas tran ref_up when v(xcore.xrefbuf.ref)=half rise=1 td=$&from
  meas tran start_up when v(xcore.tdc_start)=half rise=1 td=$&sel_up
  meas tran stop_up when v(xcore.tdc_stop)=half rise=1 td=$&from
  let read = pause - 0.3n
  meas tran q4_level find v(q4) at=$&read
  let error = ring_up + mux_free - ring_free - mux_up
  let error_ps = error * 1e12
  let q4_bit = q4_level gt half
  let natural = error - previous + shift
  if k gt 4
    let start_path = start_path + (start_up - ring_up) / 6
    let stop_path = stop_path + (stop_up - ref_up) / 6
    let ring_to_mux = ring_to_mux + (mux_free - ring_free) / 6
    let ref_to_mux = ref_to_mux + (mux_up - ref_up) / 6
  end
  let target_ps = target * 1e12
  echo "cycle $&k: target_ps = $&target_ps error_ps = $&error_ps q4 = $&q4_bit"
  if k gt 2
    if q4_bit
      if (1 - found_below) + (error gt below)
        let below = error
      end
      let found_below = 1
    else
      if (1 - found_above) + (error lt above)
        let above = error
      end
      let found_above = 1
    end
  end
  let k = k + 1
end

echo "results"
let bracketed = found_below * found_above * (below lt above)
echo "bracketed = $&bracketed"
let loop_zero_ps = (below + above) / 2 * 1e12
let resolution_ps = (above - below) / 2 * 1e12
echo "trim_code = $&trim_code"
echo "loop_zero_ps = $&loop_zero_ps"
echo "resolution_ps = $&resolution_ps"

* taps in the last cycle: the tap, and the centre cell and the cell after it, which set the
* widths of counts 4 and 5
let from = first + (cycles + 2) * t8 + shift - 1n
foreach tap 1 4 5 6 8
  meas tran tap$tap when v(xcore.xtdc.tap$tap)=half rise=1 td=$&from
end
let tap_ps = (tap4 - tap1 + tap8 - tap6) / 5 * 1e12
let count4_ps = (tap5 - tap4) * 1e12
let count5_ps = (tap6 - tap5) * 1e12
echo "tap_ps = $&tap_ps"
echo "count4_ps = $&count4_ps"
echo "count5_ps = $&count5_ps"

* paths near the threshold, means of cycles 5 to 10
let start_path_ps = start_path * 1e12
let stop_path_ps = stop_path * 1e12
let ring_to_mux_ps = ring_to_mux * 1e12
let ref_to_mux_ps = ref_to_mux * 1e12
echo "start_path_ps = $&start_path_ps"
echo "stop_path_ps = $&stop_path_ps"
echo "ring_to_mux_ps = $&ring_to_mux_ps"
echo "ref_to_mux_ps = $&ref_to_mux_ps"
set wr_singlescale
set wr_vecnames
wrdata loop_zero.txt v(ref_in) v(xcore.xrefbuf.ref) v(xcore.ring) v(xcore.mux_out) v(xcore.sel) v(xcore.tdc_start) v(xcore.tdc_stop) v(q4)
.endc
.end
