* tdc_offset: centre flop threshold of the TDC before and after its 4-bit trim search, one mismatch sample
* defaults, before the header so that --param overrides them
.param it=35u skew=0 trim=8
.include "header.spice"
.include "design.spice"

* The flops decide within a few ps, and the default tolerances moved the q4 threshold by up
* to 7 ps against 1 ps steps. trtol=1 with reltol=1e-4 stays within 0.1 ps of them.
.option method=trap trtol=1 reltol=1e-4 klu

.func bit(value, index) {vdd * (floor(value / pwr(2, index)) - 2 * floor(value / pwr(2, index + 1)))}
.func low_when(value, index) {vdd - bit(value, index)}

Vlogic vdd 0 {vdd}
Vtdc vddt 0 {vdd}

* tap bias at the corner's lock current, as the DAC's replica makes it
Itn vdd vtn {it}
XDn vtn vtn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ as XMtn of the DAC
Itp vtp 0 {it}
XDp vtp vtp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ as XMtp
Cvtn vtn 0 2f
Cvtp vtp 0 2f

* A stop alone at 0.3 ns clears every flop to zero, then the start comes at 4 ns and the stop
* skew later (negative: the stop first). The stop path resets slowly (about 1.7 ns after the clear at
* ss_cold), so the start waits until the flops' clock has been low for a while even at the earliest stop. Each conversion is its own transient, so the clear gives
* every one the same starting state and a threshold search can't depend on the order of its trials.
* Back-to-back conversions, where each flop starts from its last reading, are the closed loop's.
Vstart start_src 0 pwl(0 0 4n 0 4.08n {vdd})
Vstop stop_src 0 pwl(0 0 0.3n 0 0.38n {vdd} 0.8n {vdd} 0.88n 0 {4n+skew} 0 {4.08n+skew} {vdd})
Rstart start_src start_a 50
Rstop stop_src stop_a 50
Xbstart start_a 0 0 vdd vdd start sky130_fd_sc_hd__buf_4
Xbstop stop_a 0 0 vdd vdd stop sky130_fd_sc_hd__buf_4
Cstart start 0 4f   $ wire from refbuf
Cstop stop 0 4f

* trim bits, inverted through inv_1 as in the core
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
save start stop q0 q1 q2 q3 q4 q5 q6 q7 q8 xtdc.tap5 xtdc.tap6 xtdc.clk
let half = 0.5 * vdd_level

* Every conversion is one short transient, and the run keeps its mismatch across alterparam
* and reset. The skew asked for is the skew at the TDC's ports, so each conversion corrects the
* source by what the two buffers added in the one before. Values that must outlive a
* transient live in vectors made before the first one.

* The centre flop turns at its start-to-tap5 delay less its stop-to-clock delay, plus its own
* setup time, which moves only a little with the trim load. Each conversion measures that delay,
* so every reading bounds the setup, and the bounds centre a narrow bracket at the next code.
* The brackets only save conversions. A side that no reading at the code confirms is widened,
* and sim/tdc.py takes each threshold between two readings at its own code.
let none = 1e6

* The trim load slows tap5, so the setup seen at mid-rail grows by about half a ps a code.
let margin_trim_ps = 2
let margin_per_code_ps = 0.6
let target_trim_ps = 2
let target_raw_ps = 4
let first_step_ps = 8
let most_steps = 12
let buffers_ps = vector(2) * 0
let setup = vector(2) * 0
let setup[0] = -none
let setup[1] = none
let delay_by_code = vector(16) * 0 - none
let zero_at = vector(16) * 0 - none
let one_at = vector(16) * 0 + none
let found = vector(2) * 0
let bracket = vector(2) * 0
let conversion = 0
let repeats = 0

* searches in order: the trim search at zero skew from mid code (1), q4 at the code found (2),
* q4 at mid code for the raw threshold (0)
let search = 1
while search < 3
  let code_now = found[0]
  let target_ps = target_trim_ps
  if search = 0
    let code_now = 8
    let target_ps = target_raw_ps
  end

  * bracket from the setup bounds and the delay at this code, or from the first two trim trials
  if search ne 1
    let delay_ps = delay_by_code[code_now]
    if delay_ps < -1e5
      let slope = (delay_by_code[found[1]] - delay_by_code[8]) / (found[1] - 8)
      let delay_ps = delay_by_code[8] + slope * (code_now - 8)
    end
    let margin_ps = margin_trim_ps
    if search = 0
      let margin_ps = margin_trim_ps + margin_per_code_ps * abs(8 - found[0])
    end
    let bracket[0] = delay_ps + setup[0] - margin_ps
    let bracket[1] = delay_ps + setup[1] + margin_ps
  end

  let step = 0
  let weight = 8
  let widen_ps = 0.8 * target_ps

  * A trim search that ended on a rail bounds the setup from one side only, and the search then
  * steps out from that side, twice as far each time.
  if search ne 1
    if setup[0] < -1e5
      let bracket[0] = bracket[1]
      let widen_ps = first_step_ps
    end
    if setup[1] > 1e5
      let bracket[1] = bracket[0]
      let widen_ps = first_step_ps
    end
  end
  let searching = 1
  while searching
    let wanted_ps = 0
    if search = 1
      let code_now = found[0] + weight
    else
      * Readings at this code bound the bracket. A narrow bracket with a side that no reading
      * confirms is tried just beyond that side, then twice as far each time.
      let below = zero_at[code_now]
      let above = one_at[code_now]
      if above - below <= target_ps
        break
      end
      if step ge most_steps
        break
      end
      if below > bracket[0]
        let bracket[0] = below
      end
      if above < bracket[1]
        let bracket[1] = above
      end
      let wanted_ps = (bracket[0] + bracket[1]) / 2
      if bracket[1] - bracket[0] <= target_ps
        if below < bracket[0]
          let wanted_ps = bracket[1] - widen_ps
          if above > bracket[1]
            if setup[1] > 1e5
              let wanted_ps = bracket[0] + widen_ps
            end
          end
        else
          let wanted_ps = bracket[0] + widen_ps
        end
        let widen_ps = widen_ps * 2
      end
    end

    let source = (wanted_ps - buffers_ps[0]) * 1e-12
    alterparam skew = $&source
    alterparam trim = $&code_now
    reset
    let tend = 4e-9 + source + 5.5e-9
    tran 5p $&tend 0 200p

    * read as the logic does, half a reference period after the stop
    meas tran t_start when v(start)=half rise=1
    meas tran t_stop when v(stop)=half rise=2
    meas tran t_clock when v(xtdc.clk)=half rise=last
    meas tran t_tap5 when v(xtdc.tap5)=half rise=1
    meas tran t_tap6 when v(xtdc.tap6)=half rise=1
    let read = t_stop + 5e-9
    let measured_ps = (t_stop - t_start) * 1e12
    let buffers_ps[0] = measured_ps - source * 1e12
    let delay_ps = ((t_tap5 - t_start) - (t_clock - t_stop)) * 1e12
    let tap_ps = (t_tap6 - t_tap5) * 1e12
    set bits = ""
    foreach bit 0 1 2 3 4 5 6 7 8
      meas tran level find v(q$bit) at=$&read
      let reading = level gt half
      set bits = "$bits$&reading"
      if $bit = 4
        let flop_reading = reading
      end
    end

    * The first conversion comes before the buffers are known, so it lands a few ps off zero,
    * and a later trial can miss zero by a little when the trim moves the buffers' load. A trial
    * counts only if its reading holds at zero as well, and is otherwise a point at its code and
    * repeated, at most three times.
    let label = search
    let repeat = 0
    if search = 1
      if repeats < 3
        if flop_reading
          if measured_ps > 0.5
            let repeat = 1
          end
        else
          if measured_ps < -0.5
            let repeat = 1
          end
        end
      end
    end
    if repeat
      let label = 0
      let repeats = repeats + 1
    end
    echo "conversion $&conversion search $&label trim $&code_now skew_ps $&measured_ps bits $bits tap_ps $&tap_ps"

    let delay_by_code[$&code_now] = delay_ps
    if flop_reading
      if measured_ps - delay_ps < setup[1]
        let setup[1] = measured_ps - delay_ps
      end
      if measured_ps < one_at[code_now]
        let one_at[$&code_now] = measured_ps
      end
    else
      if measured_ps - delay_ps > setup[0]
        let setup[0] = measured_ps - delay_ps
      end
      if measured_ps > zero_at[code_now]
        let zero_at[$&code_now] = measured_ps
      end
    end
    if search = 1
      if repeat = 0
        if step = 1
          let found[1] = code_now
        end
        if flop_reading
          let found[0] = code_now
        end
        let weight = weight / 2
        let step = step + 1
        if step = 4
          let searching = 0
        end
      end
    else
      if flop_reading
        let bracket[1] = measured_ps
      else
        let bracket[0] = measured_ps
      end
      let step = step + 1
    end
    destroy all
    let conversion = conversion + 1
  end

  if search = 1
    let search = 2
  else
    if search = 2
      let search = 0
    else
      let search = 3
    end
  end
end
.endc
.end
