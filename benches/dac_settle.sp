* DAC code step with the ring running, settling of vbn, vbp and the ring period, schematic
* defaults, before the header so that --param overrides them
.param band=7 code=15 step=1 tstep=20n span=50n
.include "header.spice"
.include "design.spice"
.option method=trap

.param next={code+step}
.param k0={vdd*(band-2*floor(band/2))}
.param k1={vdd*(floor(band/2)-2*floor(band/4))}
.param k2={vdd*floor(band/4)}
.param a0={vdd*(1-(code-2*floor(code/2)))}
.param a1={vdd*(1-(floor(code/2)-2*floor(code/4)))}
.param a2={vdd*(1-(floor(code/4)-2*floor(code/8)))}
.param a3={vdd*(1-(floor(code/8)-2*floor(code/16)))}
.param a4={vdd*(1-(floor(code/16)-2*floor(code/32)))}
.param a5={vdd*(1-(floor(code/32)-2*floor(code/64)))}
.param a6={vdd*(1-floor(code/64))}
.param b0={vdd*(1-(next-2*floor(next/2)))}
.param b1={vdd*(1-(floor(next/2)-2*floor(next/4)))}
.param b2={vdd*(1-(floor(next/4)-2*floor(next/8)))}
.param b3={vdd*(1-(floor(next/8)-2*floor(next/16)))}
.param b4={vdd*(1-(floor(next/16)-2*floor(next/32)))}
.param b5={vdd*(1-(floor(next/32)-2*floor(next/64)))}
.param b6={vdd*(1-floor(next/64))}
.param tedge={tstep+100p}
.csparam tstep={tstep}

Vline vddl 0 {vdd}
Vdac vdda 0 {vdd}
Vbuf vddb 0 {vdd}
Vlogic vdd 0 {vdd}

* band, code and enable through standard cells
* The code goes in active low through inv_1 cells, as the core takes it from the logic. The DAC's
* response at a carry depends on when the bits' rising edges reach it against their falling ones.
Vk0 k0 0 {k0}
Vk1 k1 0 {k1}
Vk2 k2 0 {k2}
Vc0 c0 0 pwl(0 {a0} {tstep} {a0} {tedge} {b0})
Vc1 c1 0 pwl(0 {a1} {tstep} {a1} {tedge} {b1})
Vc2 c2 0 pwl(0 {a2} {tstep} {a2} {tedge} {b2})
Vc3 c3 0 pwl(0 {a3} {tstep} {a3} {tedge} {b3})
Vc4 c4 0 pwl(0 {a4} {tstep} {a4} {tedge} {b4})
Vc5 c5 0 pwl(0 {a5} {tstep} {a5} {tedge} {b5})
Vc6 c6 0 pwl(0 {a6} {tstep} {a6} {tedge} {b6})
Ven cen 0 {vdd}
Xk0 k0 0 0 vdd vdd band0 sky130_fd_sc_hd__buf_2
Xk1 k1 0 0 vdd vdd band1 sky130_fd_sc_hd__buf_2
Xk2 k2 0 0 vdd vdd band2 sky130_fd_sc_hd__buf_2
Xb0 c0 0 0 vdd vdd d0 sky130_fd_sc_hd__inv_1
Xb1 c1 0 0 vdd vdd d1 sky130_fd_sc_hd__inv_1
Xb2 c2 0 0 vdd vdd d2 sky130_fd_sc_hd__inv_1
Xb3 c3 0 0 vdd vdd d3 sky130_fd_sc_hd__inv_1
Xb4 c4 0 0 vdd vdd d4 sky130_fd_sc_hd__inv_1
Xb5 c5 0 0 vdd vdd d5 sky130_fd_sc_hd__inv_1
Xb6 c6 0 0 vdd vdd d6 sky130_fd_sc_hd__inv_1
Xbe cen 0 0 vdd vdd en sky130_fd_sc_hd__buf_2

* reference held low, injection and calibration off
Vref refsrc 0 0
Rref refsrc ref_in 50

* The TDC is the real block, so vtn and vtp carry the core's replica loads.
Xdac d0 d1 d2 d3 d4 d5 d6 en vbn vbp vtn vtp vdda 0 dac
Xline mux_out ring vbn vbp band0 band1 band2 vddl 0 line
Xrefbuf ref_in ring 0 0 0 mux_out tdc_start tdc_stop clk_ref vddb 0 refbuf
Xdiv8 ring vdd clk_ref window clk_div vdd 0 div8
Xcgate mux_out 0 vdd clk_out vdd 0 cgate
Xtdc tdc_start tdc_stop vdd 0 0 0 vtn vtp q0 q1 q2 q3 q4 q5 q6 q7 q8 vdda 0 tdc

* wire between blocks and the logic's inputs
Cw_mux mux_out 0 8f
Cw_ring ring 0 6f
Cw_window window 0 3f
Cw_start tdc_start 0 4f
Cw_stop tdc_stop 0 4f
Cw_clk_ref clk_ref 0 4f
Cw_clk_div clk_div 0 2f
Cw_vbn vbn 0 5f
Cw_vbp vbp 0 5f
Cw_vtn vtn 0 5f
Cw_vtp vtp 0 5f
Cout clk_out 0 250f

.ic v(mux_out)=0
.tran 10p {span} 0 10p

.control
* Each case runs twice from the same start, the second time with the code held. Settling is read
* from the difference of the two, which takes out the ring's own drift after start-up (about
* 0.07 ps a period every ns at ss_hot) and the divider's pattern of eight periods.
foreach pass 1 2
  if $pass = 2
    alterparam step=0
    reset
  end
  run

  * rising ring edges
  let high = v(ring) gt 0.9
  let samples = length(high)
  let rising = (high[1,samples - 1] - high[0,samples - 2]) gt 0.5
  let count = floor(mean(rising) * (samples - 1) + 0.5) - 2

  * one value a ring period, placed at its middle
  let middle = vector(count)
  let period = vector(count)
  let vbn_mean = vector(count)
  let vbp_mean = vector(count)
  let k = 0
  while k < count
    let first = k + 1
    let second = k + 2
    meas tran ta when v(ring)=0.9 rise=$&first
    meas tran tb when v(ring)=0.9 rise=$&second
    meas tran an avg v(vbn) from=ta to=tb
    meas tran ap avg v(vbp) from=ta to=tb
    let middle[k] = (ta + tb) / 2
    let period[k] = tb - ta
    let vbn_mean[k] = an
    let vbp_mean[k] = ap
    let k = k + 1
  end
end

* stepped run against held run, period by period
let count = length(tran1.middle)
if length(middle) < count
  let count = length(middle)
end
let middle = tran1.middle[0,count - 1]
let index = vector(count)
let quiet = floor(mean(middle lt tstep) * count + 0.5)
let before = (index lt quiet) * (index ge quiet - 16)
let after = index ge count - 16
echo "step at $&tstep s, $&quiet periods before it and $&count in all"
foreach name vbn_mean vbp_mean period
  let stepped = tran1.$name
  let held = $name
  let change = stepped[0,count - 1] - held[0,count - 1]
  let initial = mean(change * before) / mean(before)
  let final = mean(change * after) / mean(after)
  let size = final - initial
  let spread = vecmax(abs(change - final) * after)
  echo "$name: step = $&size spread_at_end = $&spread"
  foreach share 10 2
    let bound = abs(size) * $share / 100
    let outside = abs(change - final) * (index ge quiet)
    let last = vecmax(index * (outside gt bound))
    if last >= count - 1
      echo "settle_ns_$name ($share %) = none within the run"
    else
      let crossing = middle[last] + (middle[last + 1] - middle[last]) * (outside[last] - bound) / (outside[last] - outside[last + 1])
      let settle = (crossing - tstep) * 1e9
      echo "settle_ns_$name ($share %) = $&settle"
    end
  end
end

* The loop reads the error a reference period at a time, so give the change of each of the
* first three groups of eight periods after the step that fit in the run.
let change = tran1.period[0,count - 1] - period[0,count - 1]
let eight_ps = 8e12 * (mean(change * after) / mean(after) - mean(change * before) / mean(before))
echo "eight_period_step_ps = $&eight_ps"
let group = 0
while group < 3 & quiet + 8 * group + 8 <= count
  let pick = (index ge quiet + 8 * group) * (index lt quiet + 8 * group + 8)
  let sum_ps = 1e12 * mean(change * pick) * count
  let number = group + 1
  echo "group $&number after the step: eight_period_change_ps = $&sum_ps"
  let group = group + 1
end
* period by period for sim/settle.py, in ns and ps since echo gives six digits
let step_ns = tstep * 1e9
echo "step_ns = $&step_ns"
let k = 0
while k < count
  let at_ns = middle[k] * 1e9
  let change_ps = change[k] * 1e12
  echo "settle_period $&k middle_ns $&at_ns change_ps $&change_ps"
  let k = k + 1
end

* bias ripple and frequency of the stepped run at its end
setplot tran1
let tend = time[length(time) - 1]
let closing = middle[length(middle) - 16]
meas tran vbn_pp pp v(vbn) from=closing to=tend
meas tran vbp_pp pp v(vbp) from=closing to=tend
let vbn_mv = vbn_pp * 1e3
let vbp_mv = vbp_pp * 1e3
let f_mhz = 16e-6 / (middle[length(middle) - 1] - middle[length(middle) - 17])
echo "ripple_mv_vbn = $&vbn_mv"
echo "ripple_mv_vbp = $&vbp_mv"
echo "f_mhz = $&f_mhz"
.endc
.end
