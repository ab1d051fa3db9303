* TDC trim search on the calibration path in four conversions, the whole core on transistors, schematic
* defaults, before the header so that --param overrides them
.param band=5 code=40
.include "header.spice"
.include "design.spice"
.option method=trap

.func bit(value, index) {vdd * (floor(value / pwr(2, index)) - 2 * floor(value / pwr(2, index + 1)))}
.func low_when(value, index) {vdd - bit(value, index)}

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* reference, 100 MHz through 50 ohm
vref ref_source 0 pulse(0 {vdd} 2.45n 100p 100p 4.9n 10n)
rref ref_source ref_in 50

* logic controls, active low at the core's interface cells
* cal is high and injection off, as in the logic's trim step. The trim sources are changed
* between conversions by the control block below.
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
vtrim0 trim0_src 0 {vdd}
vtrim1 trim1_src 0 {vdd}
vtrim2 trim2_src 0 {vdd}
vtrim3 trim3_src 0 0
rtrim0 trim0_src trim0_n 50
rtrim1 trim1_src trim1_n 50
rtrim2 trim2_src trim2_n 50
rtrim3 trim3_src trim3_n 50
vbias bias_en_n 0 0
vinj inj_en_n 0 {vdd}
vcal cal_n 0 0
vgate gate_en_n 0 {vdd}
vrst div_rst_n_n 0 0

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
.csparam vdd_level={vdd}

.control
let half = 0.5 * vdd_level

* The edge at 2.5 ns clears the start latch. Conversions are the edges at 12.5 to 42.5 ns, and
* the trim bits change 6 ns after each edge, while the reference is low.
let code = 0
let step = 8
let trials = vector(4)
let delays = vector(4)
let cal_start = 0
let cal_stop = 0
let k = 1
stop when time > 8.5n
tran 2p 48.6n 0 10p
while k le 4
  * trial code on the trim bits
  let trial = code + step
  let trials[k - 1] = trial
  let level0 = vdd_level * (1 - (trial - 2 * floor(trial / 2)))
  let level1 = vdd_level * (1 - (floor(trial / 2) - 2 * floor(trial / 4)))
  let level2 = vdd_level * (1 - (floor(trial / 4) - 2 * floor(trial / 8)))
  let level3 = vdd_level * (1 - floor(trial / 8))
  alter vtrim0 dc = $&level0
  alter vtrim1 dc = $&level1
  alter vtrim2 dc = $&level2
  alter vtrim3 dc = $&level3
  delete all
  let pause = 8.5n + k * 10n
  stop when time > $&pause
  resume

  * the conversion
  let edge = 2.5n + k * 10n - 1n
  let read = pause - 0.5n
  meas tran t_ref when v(xcore.xrefbuf.ref)=half rise=1 td=$&edge
  meas tran t_start when v(xcore.tdc_start)=half rise=1 td=$&edge
  meas tran t_stop when v(xcore.tdc_stop)=half rise=1 td=$&edge
  meas tran t_tap5 when v(xcore.xtdc.tap5)=half rise=1 td=$&edge
  meas tran q4_level find v(q4) at=$&read
  let skew_ps = (t_start - t_stop) * 1e12
  let tap5_ps = (t_tap5 - t_start) * 1e12
  let delays[k - 1] = tap5_ps
  let cal_start = cal_start + (t_start - t_ref) / 4
  let cal_stop = cal_stop + (t_stop - t_ref) / 4
  let q4_bit = q4_level gt half
  echo "conversion $&k: trial_code = $&trial q4 = $&q4_bit start_minus_stop_ps = $&skew_ps start_to_tap5_ps = $&tap5_ps"
  if q4_bit
    let code = trial
  end
  let step = step / 2
  let k = k + 1
end

* trim step from the four trials, a straight-line fit of the tap 5 delay against the code
let code_mean = mean(trials)
let delay_mean = mean(delays)
let trim_lsb_ps = mean((trials - code_mean) * (delays - delay_mean)) / mean((trials - code_mean) * (trials - code_mean))

* The threshold lies between the code found and the next one up, so at mid code 8 it sits this
* far from the calibration zero (positive: the untrimmed flop wants the start later).
let centre_offset_ps = (code + 0.5 - 8) * trim_lsb_ps
echo "results"
echo "trim_code = $&code"
echo "trim_lsb_ps = $&trim_lsb_ps"
echo "centre_offset_ps = $&centre_offset_ps"
let cal_start_ps = cal_start * 1e12
let cal_stop_ps = cal_stop * 1e12
echo "cal_start_ps = $&cal_start_ps"
echo "cal_stop_ps = $&cal_stop_ps"
set wr_singlescale
set wr_vecnames
wrdata trim_search.txt v(ref_in) v(xcore.xrefbuf.ref) v(xcore.ring) v(xcore.sel) v(xcore.tdc_start) v(xcore.tdc_stop)
+ v(xcore.xrefbuf.start_b) v(xcore.xrefbuf.stop_b) v(xcore.xtdc.tap5) v(xcore.xtdc.clk) v(q4) v(xcore.trim3)
.endc
.end
