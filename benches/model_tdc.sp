* model_tdc: TDC thresholds, trim step and calibration flip, refbuf and tdc biased by the DAC at the lock code
* defaults, before the header so that --param overrides them
.param code=64
.include "header.spice"
.include "design.spice"
.option method=trap

* The first reference period only clears the start latch, whose state at power-up is unknown.
* Two conversions in normal mode (trim 0, then 15) give the tap crossings and the path delays
* into mux_out. Calibration conversions follow, a binary search over the trim as the logic makes
* it, and the code above the last trial that read q4 high is the code at which the search turns.
* The first calibration conversion is not read, because at ff_hot it read trim 8 low where the
* same conversion later in the run read it high.
* They run at cal_period, which only has to let the start latch clear, q settle, the line reset and
* the next trial reach the trim load before the next edge, to keep the run short. The centre tap
* falls 2.1 ns after the start at ss_cold, so a 3 ns period left it high at the next edge and every
* trial read one.
.param period=5n cal_period=5n edge=100p ring_period=1.25n late=50p lead=300p trail=300p
.param c0={vdd*(code-2*floor(code/2))}
.param c1={vdd*(floor(code/2)-2*floor(code/4))}
.param c2={vdd*(floor(code/4)-2*floor(code/8))}
.param c3={vdd*(floor(code/8)-2*floor(code/16))}
.param c4={vdd*(floor(code/16)-2*floor(code/32))}
.param c5={vdd*(floor(code/32)-2*floor(code/64))}
.param c6={vdd*floor(code/64)}

Vbuf vddb 0 {vdd}
Vtdc vddt 0 {vdd}
Vdac vdda 0 {vdd}
Vlogic vdd 0 {vdd}
Vhalf half 0 {vdd/2}

* DAC at the lock code, enabled from the start so the operating point holds the bias
Vc0 s0 0 {c0}
Vc1 s1 0 {c1}
Vc2 s2 0 {c2}
Vc3 s3 0 {c3}
Vc4 s4 0 {c4}
Vc5 s5 0 {c5}
Vc6 s6 0 {c6}
Ven sen 0 {vdd}
Xb0 s0 0 0 vdd vdd d0 sky130_fd_sc_hd__buf_2
Xb1 s1 0 0 vdd vdd d1 sky130_fd_sc_hd__buf_2
Xb2 s2 0 0 vdd vdd d2 sky130_fd_sc_hd__buf_2
Xb3 s3 0 0 vdd vdd d3 sky130_fd_sc_hd__buf_2
Xb4 s4 0 0 vdd vdd d4 sky130_fd_sc_hd__buf_2
Xb5 s5 0 0 vdd vdd d5 sky130_fd_sc_hd__buf_2
Xb6 s6 0 0 vdd vdd d6 sky130_fd_sc_hd__buf_2
Xbe sen 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
Xdac d0 d1 d2 d3 d4 d5 d6 en vbn vbp vtn vtp vdda 0 dac
Cvbn vbn 0 60f   $ line starve gates
Cvbp vbp 0 120f

* logic inputs through standard cells; cal rises before the fourth reference edge
Vinj cinj 0 {vdd}
Vcal ccal 0 pwl(0 0 {3*period} 0 {3*period+edge} {vdd})
Xinj cinj 0 0 vdd vdd inj_en sky130_fd_sc_hd__buf_2
Xcal ccal 0 0 vdd vdd cal sky130_fd_sc_hd__buf_2

* trim: all bits high in the second conversion, then each trial set by the control block
Vta ta 0 pwl(0 0 {2*period} 0 {2*period+edge} {vdd} {3*period} {vdd} {3*period+edge} 0)
Vt0 t0 ta 0
Vt1 t1 ta 0
Vt2 t2 ta 0
Vt3 t3 ta 0
Xt0 t0 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_2
Xt1 t1 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_2
Xt2 t2 0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_2
Xt3 t3 0 0 vdd vdd trim3 sky130_fd_sc_hd__buf_2

* reference through 50 ohm, rising edges at period/2 + k * period, then at cal_period from the fourth
Vref1 ref1 0 pulse(0 {vdd} {period/2-edge/2} {edge} {edge} {period/2-edge} {period} 3)
Vref2 refsrc ref1 pulse(0 {vdd} {3*period+cal_period/2-edge/2} {edge} {edge} {cal_period/2-edge} {cal_period} 6)
Rref refsrc ref_in 50
Cpad ref_in 0 20f

* emulated ring in the two normal conversions: three periods whose third rising edge is the
* divider's eighth, a little after the reference edge so that the reference is injected
Vring1 ring1 0 pulse(0 {vdd} {1.5*period+late-2*ring_period-edge/2} {edge} {edge} {ring_period/2-edge} {ring_period} 3)
Vring2 ringsrc ring1 pulse(0 {vdd} {2.5*period+late-2*ring_period-edge/2} {edge} {edge} {ring_period/2-edge} {ring_period} 3)
Rring ringsrc ring_a 50
Xring ring_a 0 0 vdd vdd ring sky130_fd_sc_hd__buf_4

* emulated window around the eighth edge
Vsel1 sel1 0 pulse(0 {vdd} {1.5*period+late-ring_period/2+lead-edge/2} {edge} {edge} {ring_period/2-lead+trail-edge} {period} 1)
Vsel2 selsrc sel1 pulse(0 {vdd} {2.5*period+late-ring_period/2+lead-edge/2} {edge} {edge} {ring_period/2-lead+trail-edge} {period} 1)
Rsel selsrc sel_a 50
Xsel sel_a 0 0 vdd vdd sel sky130_fd_sc_hd__buf_2

Xrefbuf ref_in ring sel inj_en cal mux_out tdc_start tdc_stop clk_ref vddb 0 refbuf
Xtdc tdc_start tdc_stop trim0 trim1 trim2 trim3 vtn vtp q0 q1 q2 q3 q4 q5 q6 q7 q8 vddt 0 tdc

* loads: line input and clock gate on mux_out, logic inputs on the rest
Cmux mux_out 0 30f
Cclk_ref clk_ref 0 10f
Cq0 q0 0 5f
Cq1 q1 0 5f
Cq2 q2 0 5f
Cq3 q3 0 5f
Cq4 q4 0 5f
Cq5 q5 0 5f
Cq6 q6 0 5f
Cq7 q7 0 5f
Cq8 q8 0 5f

.csparam period={period}
.csparam cal_period={cal_period}
.csparam edge={edge}
.csparam vdd_level={vdd}

.control
* Calibration trials: the first is set just after the trim leaves all high and the others 0.2 ns
* after the edge before them, once q4 has been read. The fifth, at code 0, runs only when every
* trial read low.
let stop_at = 3 * period + 6.5 * cal_period
let set_at = 3 * period + 2 * edge
stop when time > $&set_at
tran 1p $&stop_at 0 20p
let code = 0
let step = 8
let trial = 8
let k = 0
while k < 5
  let level0 = vdd_level * (trial - 2 * floor(trial / 2))
  let level1 = vdd_level * (floor(trial / 2) - 2 * floor(trial / 4))
  let level2 = vdd_level * (floor(trial / 4) - 2 * floor(trial / 8))
  let level3 = vdd_level * floor(trial / 8)
  alter vt0 dc = $&level0
  alter vt1 dc = $&level1
  alter vt2 dc = $&level2
  alter vt3 dc = $&level3
  delete all
  let read_at = 3 * period + (k + 2) * cal_period + 0.2e-9
  stop when time > $&read_at
  resume
  meas tran level find v(q4) at=$&read_at
  let bit = 0
  if level > 0.5 * vdd_level
    let bit = 1
    let code = trial
  end
  echo "cal_q4 trim $&trial = $&bit"
  let k = k + 1
  let step = step / 2
  if k = 4
    if code > 0
      let k = 5
    end
  end
  let trial = code + step
  if k = 4
    let trial = 0
  end
end
delete all
resume
let half = v(half)[0]
let flip = code + 1
if code = 0
  let flip = bit
end

* Flop i reads 1 when stop minus start exceeds (start to tap i) minus (stop to the flops' clock).
* Each edge is searched from 1.5 ns before its reference edge.
let threshold = vector(16)
let k = 0
while k < 2
  let from = (k + 1.5) * 5e-9 - 1.5e-9
  meas tran t_start when v(tdc_start)=half rise=1 td=$&from
  meas tran t_stop when v(tdc_stop)=half rise=1 td=$&from
  meas tran t_clk when v(xtdc.clk)=half rise=1 td=$&from
  let tap = 1
  while tap < 9
    set node = xtdc.tap$&tap
    meas tran t_tap when v($node)=half rise=1 td=$&from
    let threshold[8 * k + tap - 1] = (t_tap - t_start - t_clk + t_stop) * 1e12
    let tap = tap + 1
  end
  let k = k + 1
end
let flop = 0
while flop < 8
  let value = threshold[flop]
  echo "tdc_threshold_ps $&flop = $&value"
  let flop = flop + 1
end
let tap_ps = (threshold[3] - threshold[0] + threshold[7] - threshold[4]) / 6
let trim_step_ps = (threshold[12] - threshold[4]) / 15

* path delays in the first normal conversion: a free ring edge and the injected reference edge into mux_out
meas tran t_ring_free when v(ring)=half rise=1 td=6e-9
meas tran t_mux_free when v(mux_out)=half rise=1 td=6e-9
meas tran t_ring_eighth when v(ring)=half rise=1 td=7e-9
meas tran t_ref_in when v(ref_in)=half rise=1 td=7e-9
meas tran t_mux_injected when v(mux_out)=half rise=1 td=7e-9
meas tran t_start when v(tdc_start)=half rise=1 td=6e-9
meas tran t_stop when v(tdc_stop)=half rise=1 td=6e-9
let ring_to_mux_ps = (t_mux_free - t_ring_free) * 1e12
let ref_to_mux_ps = (t_mux_injected - t_ref_in) * 1e12
let tdc_zero_ps = (t_stop - t_ref_in - t_start + t_ring_eighth) * 1e12 - ref_to_mux_ps + ring_to_mux_ps

* calibration: stop minus start on one reference edge
let from = 3 * period
meas tran t_start when v(tdc_start)=half rise=1 td=$&from
meas tran t_stop when v(tdc_stop)=half rise=1 td=$&from
let cal_skew_ps = (t_stop - t_start) * 1e12

echo "tap_ps = $&tap_ps"
echo "trim_step_ps = $&trim_step_ps"
echo "ring_to_mux_ps = $&ring_to_mux_ps"
echo "ref_to_mux_ps = $&ref_to_mux_ps"
echo "tdc_zero_ps = $&tdc_zero_ps"
echo "cal_skew_ps = $&cal_skew_ps"
echo "cal_flip_trim = $&flip"
.endc
.end
