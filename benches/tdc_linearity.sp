* tdc_linearity: thresholds of the eight flops over the TDC's whole range at trim code 8, for step, DNL and INL
* defaults, before the header so that --param overrides them
.param code=64 skew=0 trim=8
.include "header.spice"
.include "design.spice"
* Edge timing needs trtol=1: with the default the q4 threshold moved by 12 ps.
.option method=trap trtol=1

.func bit(value, index) {vdd * (floor(value / pwr(2, index)) - 2 * floor(value / pwr(2, index + 1)))}
.func low_when(value, index) {vdd - bit(value, index)}

Vlogic vdd 0 {vdd}
Vdac vdda 0 {vdd}
Vtdc vddt 0 {vdd}

* DAC at the lock code, enabled from the start so the operating point holds the bias. Code and
* trim bits come inverted through inv_1, as in the core.
Vd0 s0 0 {low_when(code, 0)}
Vd1 s1 0 {low_when(code, 1)}
Vd2 s2 0 {low_when(code, 2)}
Vd3 s3 0 {low_when(code, 3)}
Vd4 s4 0 {low_when(code, 4)}
Vd5 s5 0 {low_when(code, 5)}
Vd6 s6 0 {low_when(code, 6)}
Ven sen 0 0
Xd0 s0 0 0 vdd vdd d0 sky130_fd_sc_hd__inv_1
Xd1 s1 0 0 vdd vdd d1 sky130_fd_sc_hd__inv_1
Xd2 s2 0 0 vdd vdd d2 sky130_fd_sc_hd__inv_1
Xd3 s3 0 0 vdd vdd d3 sky130_fd_sc_hd__inv_1
Xd4 s4 0 0 vdd vdd d4 sky130_fd_sc_hd__inv_1
Xd5 s5 0 0 vdd vdd d5 sky130_fd_sc_hd__inv_1
Xd6 s6 0 0 vdd vdd d6 sky130_fd_sc_hd__inv_1
Xen sen 0 0 vdd vdd en sky130_fd_sc_hd__inv_1
Xdac d0 d1 d2 d3 d4 d5 d6 en vbn vbp vtn vtp vdda 0 dac
Cvbn vbn 0 60f   $ line starve gates
Cvbp vbp 0 120f

* Start at 2.5 ns and the stop skew later (negative: the stop first), each through 50 ohm and a buffer
Vstart start_src 0 pwl(0 0 2.5n 0 2.58n {vdd})
Vstop stop_src 0 pwl(0 0 {2.5n+skew} 0 {2.58n+skew} {vdd})
Rstart start_src start_a 50
Rstop stop_src stop_a 50
Xbstart start_a 0 0 vdd vdd start sky130_fd_sc_hd__buf_4
Xbstop stop_a 0 0 vdd vdd stop sky130_fd_sc_hd__buf_4
Cstart start 0 4f   $ wire from refbuf
Cstop stop 0 4f

* trim bits
Vt0 t0 0 {low_when(trim, 0)}
Vt1 t1 0 {low_when(trim, 1)}
Vt2 t2 0 {low_when(trim, 2)}
Vt3 t3 0 {low_when(trim, 3)}
Xt0 t0 0 0 vdd vdd trim0 sky130_fd_sc_hd__inv_1
Xt1 t1 0 0 vdd vdd trim1 sky130_fd_sc_hd__inv_1
Xt2 t2 0 0 vdd vdd trim2 sky130_fd_sc_hd__inv_1
Xt3 t3 0 0 vdd vdd trim3 sky130_fd_sc_hd__inv_1

Xtdc start stop trim0 trim1 trim2 trim3 vtn vtp q0 q1 q2 q3 q4 q5 q6 q7 q8 vddt 0 tdc

* logic inputs
Cq0 q0 0 2f
Cq1 q1 0 2f
Cq2 q2 0 2f
Cq3 q3 0 2f
Cq4 q4 0 2f
Cq5 q5 0 2f
Cq6 q6 0 2f
Cq7 q7 0 2f
Cq8 q8 0 2f

.csparam vdd_level={vdd}

.control
save start stop q0 q1 q2 q3 q4 q5 q6 q7 q8
let half = 0.5 * vdd_level

* A sweep of the stop against the start in 50 ps steps finds each flop's 50 ps bracket, and
* five halvings of every bracket then place the flop's threshold to 1.6 ps. Each conversion
* is one short transient, as in tdc_offset.sp, and prints all nine flops. Values that must
* outlive a transient live in vectors made before the first one.
let sweep_from = -1000
let sweep_steps = 36
let below = vector(8)
let above = vector(8)
let previous = vector(8)
let buffers_ps = vector(2)
let conversion = 0
let search = 0

while search < 9
  let flop = search - 1
  let steps = 5
  if search = 0
    let steps = sweep_steps
  end

  let step = 0
  while step < steps
    if search = 0
      let wanted_ps = sweep_from + 50 * step
    else
      let wanted_ps = (below[flop] + above[flop]) / 2
    end
    let source = (wanted_ps - buffers_ps[0]) * 1e-12
    alterparam skew = $&source
    reset
    let tend = 2.5e-9 + source + 5.5e-9
    tran 5p $&tend 0 200p

    * read as the logic does, half a reference period after the stop
    meas tran t_start when v(start)=half rise=1
    meas tran t_stop when v(stop)=half rise=1
    let read = t_stop + 5e-9
    let measured_ps = (t_stop - t_start) * 1e12
    let buffers_ps[0] = measured_ps - source * 1e12
    set bits = ""
    let index = 0
    foreach bit 0 1 2 3 4 5 6 7 8
      meas tran level find v(q$bit) at=$&read
      let reading = level gt half
      set bits = "$bits$&reading"
      if search = 0
        if index < 8
          * first sweep step that reads one closes the bracket
          if reading and previous[index] = 0
            let below[index] = wanted_ps - 50
            let above[index] = wanted_ps
          end
          let previous[index] = reading
        end
      end
      if $bit = $&flop
        let flop_reading = reading
      end
      let index = index + 1
    end
    echo "conversion $&conversion search $&search trim 8 skew_ps $&measured_ps bits $bits"

    if search > 0
      if flop_reading
        let above[flop] = wanted_ps
      else
        let below[flop] = wanted_ps
      end
    end
    destroy all
    let step = step + 1
    let conversion = conversion + 1
  end
  let search = search + 1
end
.endc
.end
