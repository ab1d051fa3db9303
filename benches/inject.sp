* Injection of a reference at set offsets from the ring's eighth edge, the whole core on transistors, schematic
* defaults, before the header so that --param overrides them
.param band=5 code=40 trim=8 gate=0 edges=11
.param o1=0 o2=0 o3=-60p o4=60p o5=-120p o6=120p o7=-180p o8=180p o9=-240p o10=240p o11=0 o12=0 o13=0
.include "header.spice"
.include "design.spice"
.option method=trap

* The reference period is set from the ring's own eight periods (t8), which a first free-running
* run measures. Reference edge k then meets the ring's eighth edge offset(k) early, so the loop's
* error is held at a chosen value every cycle (positive offset: ring late).
.param t8=10n inj=0 rst_at=0.5n r0=22.5n
.param r1={r0+t8-o1} r2={r1+t8-o2} r3={r2+t8-o3} r4={r3+t8-o4} r5={r4+t8-o5} r6={r5+t8-o6} r7={r6+t8-o7}
.param r8={r7+t8-o8} r9={r8+t8-o9} r10={r9+t8-o10} r11={r10+t8-o11} r12={r11+t8-o12} r13={r12+t8-o13}
.param high={t8/2} tstop={r13+t8}
.func bit(value, index) {vdd * (floor(value / pwr(2, index)) - 2 * floor(value / pwr(2, index + 1)))}
.func low_when(value, index) {vdd - bit(value, index)}

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* reference through 50 ohm, 100 ps edges
* Two edges at 100 MHz, then the restart edge r0 and thirteen set periods.
vref ref_source 0 pwl(0 0 2.45n 0 2.55n {vdd} 7.45n {vdd} 7.55n 0 12.45n 0 12.55n {vdd} 17.45n {vdd} 17.55n 0
+ {r0-50p} 0 {r0+50p} {vdd} {r0+high-50p} {vdd} {r0+high+50p} 0
+ {r1-50p} 0 {r1+50p} {vdd} {r1+high-50p} {vdd} {r1+high+50p} 0
+ {r2-50p} 0 {r2+50p} {vdd} {r2+high-50p} {vdd} {r2+high+50p} 0
+ {r3-50p} 0 {r3+50p} {vdd} {r3+high-50p} {vdd} {r3+high+50p} 0
+ {r4-50p} 0 {r4+50p} {vdd} {r4+high-50p} {vdd} {r4+high+50p} 0
+ {r5-50p} 0 {r5+50p} {vdd} {r5+high-50p} {vdd} {r5+high+50p} 0
+ {r6-50p} 0 {r6+50p} {vdd} {r6+high-50p} {vdd} {r6+high+50p} 0
+ {r7-50p} 0 {r7+50p} {vdd} {r7+high-50p} {vdd} {r7+high+50p} 0
+ {r8-50p} 0 {r8+50p} {vdd} {r8+high-50p} {vdd} {r8+high+50p} 0
+ {r9-50p} 0 {r9+50p} {vdd} {r9+high-50p} {vdd} {r9+high+50p} 0
+ {r10-50p} 0 {r10+50p} {vdd} {r10+high-50p} {vdd} {r10+high+50p} 0
+ {r11-50p} 0 {r11+50p} {vdd} {r11+high-50p} {vdd} {r11+high+50p} 0
+ {r12-50p} 0 {r12+50p} {vdd} {r12+high-50p} {vdd} {r12+high+50p} 0
+ {r13-50p} 0 {r13+50p} {vdd} {r13+high-50p} {vdd} {r13+high+50p} 0)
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
vgate gate_en_n 0 {vdd - gate*vdd}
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
.csparam r0={r0}
.csparam edges={edges}
.csparam vdd_level={vdd}

.control
set wr_singlescale
set wr_vecnames
let half = 0.5 * vdd_level

* free-running ring
tran 2p 30n 0 10p
meas tran free_a when v(xcore.mux_out)=half rise=6
meas tran free_b when v(xcore.mux_out)=half rise=18
let ring_period = (free_b - free_a) / 12
let t8_ps = 8 * ring_period * 1e12
let ring_mhz = 1e-6 / ring_period
meas tran ring_free when v(xcore.ring)=half rise=10
meas tran mux_free when v(xcore.mux_out)=half rise=1 td=$&ring_free
let ring_to_mux_ps = (mux_free - ring_free) * 1e12
let t8 = 8 * ring_period
let ring_to_mux = mux_free - ring_free
set frequency = "$&ring_mhz"

* injection at the set offsets
alterparam t8 = $&t8
alterparam inj = 1
alterparam rst_at = 18n
set period = "$&ring_period"
set delay = "$&ring_to_mux"
let tstop = r0 + (edges + 1) * t8
reset
tran 2p $&tstop 0 10p

* one line a cycle
* error: the ring's own edge against a clean injection, at the multiplexer (positive: ring late)
* late: the injected edge against a clean injection, from cycles 1 and 2
* stretch and squeeze: the seven periods after the injected edge against the free-running period
let ring_period = $period
let ring_to_mux = $delay
let clean = 0
let k = 1
while k le 2
  meas tran ref_up when v(ref_in)=half rise=$&k td=23n
  let from = ref_up - 1n
  meas tran sel_up when v(xcore.sel)=half rise=1 td=$&from
  meas tran mux_up when v(xcore.mux_out)=half rise=1 td=$&sel_up
  let clean = clean + (mux_up - ref_up) / 2
  let k = k + 1
end
let unclean_from = 1
let k = 1
while k le edges
  meas tran ref_up when v(ref_in)=half rise=$&k td=23n
  let from = ref_up - 1n
  meas tran sel_up when v(xcore.sel)=half rise=1 td=$&from
  let before = sel_up - 0.8n
  meas tran ring_down when v(xcore.ring)=half fall=1 td=$&before
  meas tran ring_up when v(xcore.ring)=half rise=1 td=$&sel_up
  meas tran sel_down when v(xcore.sel)=half fall=1 td=$&sel_up
  meas tran ring_next when v(xcore.ring)=half fall=1 td=$&ring_up
  meas tran pass_high max v(xcore.xrefbuf.pass) from=$&sel_up to=$&sel_down
  let pass_lead_ps = 0
  if pass_high gt half
    meas tran pass_up when v(xcore.xrefbuf.pass)=half rise=1 td=$&sel_up
    let pass_lead_ps = (ref_up - pass_up) * 1e12
  end
  meas tran mux_up when v(xcore.mux_out)=half rise=1 td=$&sel_up
  let error_ps = (ring_up + ring_to_mux - ref_up - clean) * 1e12
  let late_ps = (mux_up - ref_up - clean) * 1e12
  let longest = 0
  let shortest = 1
  let edge_a = mux_up
  let after = mux_up + 20p
  let n = 1
  while n le 7
    meas tran edge_b when v(xcore.mux_out)=half rise=$&n td=$&after
    let this = edge_b - edge_a
    let edge_a = edge_b
    let longest = longest + (this - longest) * (this gt longest)
    let shortest = shortest + (this - shortest) * (this lt shortest)
    let n = n + 1
  end
  let stretch_ps = (longest - ring_period) * 1e12
  let squeeze_ps = (ring_period - shortest) * 1e12
  let open_ps = (sel_up - ring_down) * 1e12
  let close_ps = (sel_down - ring_up) * 1e12
  let margin_ps = (ring_next - sel_down) * 1e12

  * multiplexer's own close, when stay rises after a reference seen low
  let mux_close_ps = close_ps
  let mux_margin_ps = margin_ps
  if pass_high gt half
    meas tran stay_up when v(xcore.xrefbuf.stay)=half rise=1 td=$&sel_up
    let mux_close_ps = (stay_up - ring_up) * 1e12
    let mux_margin_ps = (ring_next - stay_up) * 1e12
  end

  * TDC count, 3 ns after the stop
  meas tran stop_up when v(xcore.tdc_stop)=half rise=1 td=$&from
  let read = stop_up + 3n
  let count = 0
  foreach bit 0 1 2 3 4 5 6 7
    meas tran level find v(q$bit) at=$&read
    let count = count + (level gt half)
  end

  let good = (abs(late_ps) le 10) * (stretch_ps le 10)
  if (1 - good) * (abs(error_ps) lt unclean_from * 1e12)
    let unclean_from = abs(error_ps) * 1e-12
  end
  echo "cycle $&k: error_ps = $&error_ps count = $&count late_ps = $&late_ps stretch_ps = $&stretch_ps squeeze_ps = $&squeeze_ps"
  echo "  open_ps = $&open_ps close_ps = $&close_ps margin_ps = $&margin_ps pass_lead_ps = $&pass_lead_ps"
  echo "  mux_close_ps = $&mux_close_ps mux_margin_ps = $&mux_margin_ps"
  if k eq 1
    let window_open_ps = open_ps
    let window_close_ps = close_ps
    let window_margin_ps = margin_ps
  end
  let k = k + 1
end

* TDC tap in the last cycle, mean of cells 2 to 4, 7 and 8
meas tran ref_last when v(ref_in)=half rise=$&edges td=23n
let from = ref_last - 1n
foreach tap 1 4 6 8
  meas tran tap$tap when v(xcore.xtdc.tap$tap)=half rise=1 td=$&from
end
let tap_ps = (tap4 - tap1 + tap8 - tap6) / 5 * 1e12

echo "results"
let ring_to_mux_ps = ring_to_mux * 1e12
let clean_within_ps = unclean_from * 1e12
echo "ring_mhz = $frequency"
let injection_delay_ps = clean * 1e12
echo "injection_delay_ps = $&injection_delay_ps"
echo "ring_to_mux_ps = $&ring_to_mux_ps"
echo "open_ps = $&window_open_ps"
echo "close_ps = $&window_close_ps"
echo "margin_ps = $&window_margin_ps"
echo "clean_within_ps = $&clean_within_ps"
echo "tap_ps = $&tap_ps"
wrdata inject.txt v(ref_in) v(xcore.xrefbuf.ref) v(xcore.ring) v(xcore.mux_out) v(xcore.sel)
+ v(xcore.xrefbuf.stay) v(xcore.xrefbuf.pass) v(xcore.tdc_start) v(xcore.tdc_stop) v(q4)
.endc
.end
