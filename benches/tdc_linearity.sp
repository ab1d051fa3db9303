* tdc_linearity: thresholds of the eight flops over the TDC's whole range at trim code 8, for step, DNL and INL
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
save start stop q0 q1 q2 q3 q4 q5 q6 q7 q8 xtdc.clk
save xtdc.tap1 xtdc.tap2 xtdc.tap3 xtdc.tap4 xtdc.tap5 xtdc.tap6 xtdc.tap7 xtdc.tap8
let half = 0.5 * vdd_level

* Every conversion is one short transient that prints all nine flops, as in tdc_offset.sp. The
* skew asked for is the skew at the ports, so each conversion corrects the source by what the two
* buffers added in the one before. Values that must outlive a transient live in vectors made
* before the first one.

* A flop turns at its start-to-tap delay less the stop-to-clock delay, plus its own setup time.
* The first conversion, at zero skew, measures the eight delays. Each flop's search then starts
* from a window of a few ps around its delay plus the setup of the flop placed before it. Each
* side of the window is tried, a side that a reading contradicts is moved out by twice the last
* move, and the confirmed window is halved to 3.2 ps. So the window only saves conversions and
* never bounds a threshold.
let none = 1e6
let target_ps = 3.2
let first_step_ps = 2.8
let most_steps = 20
let setup_guess_ps = -50
let below = vector(8) * 0 - none
let above = vector(8) * 0 + none
let delays = vector(8) * 0
let window = vector(2) * 0
let widen = vector(2) * 0
let setup = vector(2) * 0 + setup_guess_ps
let buffers_ps = vector(2) * 0
let conversion = 0

* search 0 is the conversion at zero skew, searches 1 to 8 place q0 to q7
let search = 0
while search < 9
  let flop = search - 1
  let step = 0
  if search > 0
    let estimate_ps = delays[flop] + setup[0]
    let window[0] = estimate_ps - first_step_ps / 2
    let window[1] = estimate_ps + first_step_ps / 2
    let widen[0] = first_step_ps
  end

  let searching = 1
  while searching
    let wanted_ps = 0
    let side = 0
    if search > 0
      let low = below[flop]
      let high = above[flop]
      if high - low <= target_ps
        break
      end
      if step ge most_steps
        break
      end

      * move a window side that a reading contradicts
      if low >= window[1]
        let window[1] = low + widen[0]
        let widen[0] = widen[0] * 2
      end
      if high <= window[0]
        let window[0] = high - widen[0]
        let widen[0] = widen[0] * 2
      end
      if low > window[0]
        let window[0] = low
      end
      if high < window[1]
        let window[1] = high
      end

      * try an unconfirmed side first, then halve
      let wanted_ps = (window[0] + window[1]) / 2
      if low < window[0]
        let side = -1
        let wanted_ps = window[0]
      else
        if high > window[1]
          let side = 1
          let wanted_ps = window[1]
        end
      end
    end

    let source = (wanted_ps - buffers_ps[0]) * 1e-12
    alterparam skew = $&source
    reset
    let tend = 4e-9 + source + 5.5e-9
    tran 5p $&tend 0 200p

    * read as the logic does, half a reference period after the stop
    meas tran t_start when v(start)=half rise=1
    meas tran t_stop when v(stop)=half rise=2
    meas tran t_clock when v(xtdc.clk)=half rise=last
    let read = t_stop + 5e-9
    let measured_ps = (t_stop - t_start) * 1e12
    let buffers_ps[0] = measured_ps - source * 1e12
    let clock_ps = (t_clock - t_stop) * 1e12
    set bits = ""
    let index = 0
    foreach bit 0 1 2 3 4 5 6 7 8
      meas tran level find v(q$bit) at=$&read
      let reading = level gt half
      set bits = "$bits$&reading"
      if index < 8
        if reading
          if measured_ps < above[index]
            let above[index] = measured_ps
          end
        else
          if measured_ps > below[index]
            let below[index] = measured_ps
          end
        end
        * The skew lands a few hundredths of a ps off the one asked for, so a window side
        * that a reading contradicts is moved here and not by comparing skews.
        if index = flop
          if reading
            let window[1] = measured_ps
            if side < 0
              let window[0] = measured_ps - widen[0]
              let widen[0] = widen[0] * 2
            end
          else
            let window[0] = measured_ps
            if side > 0
              let window[1] = measured_ps + widen[0]
              let widen[0] = widen[0] * 2
            end
          end
        end
      end
      let index = index + 1
    end
    let index = 0
    foreach tap 1 2 3 4 5 6 7 8
      meas tran t_tap when v(xtdc.tap$tap)=half rise=1
      let delays[index] = (t_tap - t_start) * 1e12 - clock_ps
      let index = index + 1
    end
    echo "conversion $&conversion search $&search trim 8 skew_ps $&measured_ps bits $bits"
    destroy all
    let conversion = conversion + 1
    let step = step + 1
    if search = 0
      let searching = 0
    end
  end

  * The next flop starts from this one's setup, except after q4. Its tap carries the trim load,
  * and its setup differed from q3's by about 20 ps at ss_cold, so q5 starts from q3's.
  if search > 0 and flop ne 4
    if above[flop] - below[flop] < target_ps * 2
      let setup[0] = (below[flop] + above[flop]) / 2 - delays[flop]
    end
  end
  let search = search + 1
end
.endc
.end
