* tdc_offset: centre flop threshold of the TDC before and after its 4-bit trim search, one mismatch sample
* defaults, before the header so that --param overrides them
.param core=1 code=64 it=35u skew=0 trim=8 clear_at=0.3n shift=0 edge=100p
.param state_vtn=0 state_vtp=0
.param state_b0=0 state_b1=0 state_b2=0 state_b3=0 state_b4=0 state_b5=0 state_b6=0 state_b7=0 state_b8=0
.param state_qb0=0 state_qb1=0 state_qb2=0 state_qb3=0 state_qb4=0 state_qb5=0 state_qb6=0 state_qb7=0 state_qb8=0
.include "header.spice"
.include "design.spice"

* The flops decide within a few ps, and the default tolerances moved the q4 threshold by up
* to 7 ps against 1 ps steps. trtol=1 with reltol=1e-4 stays within 0.1 ps of them.
* noopiter: at the ff corners the operating point's first Newton attempt failed every time and
* gmin stepping found it after about 100 wasted iterations.
.option method=trap trtol=1 reltol=1e-4 klu noopiter

.func bit(value, index) {vdd * (floor(value / pwr(2, index)) - 2 * floor(value / pwr(2, index + 1)))}
.func low_when(value, index) {vdd - bit(value, index)}

Vlogic vdd 0 {vdd}
Vanalog vdda 0 {vdd}

* A stop alone at 0.3 ns clears every flop to zero, then the start comes at 4 ns and the stop the
* skew later (negative: the stop first). Each conversion is its own transient from the state the
* clear leaves, so a threshold search can't depend on the order of its trials. The clear is a
* source of its own in series with the stop, so that a restored conversion (below) can move it
* beyond its end.
Vstart start_src 0 pwl(0 0 {4n-shift} 0 {4n-shift+edge} {vdd})
Vclear stop_src stop_edge pulse(0 {vdd} {clear_at} {edge} {edge} 420p 1)
Vstop stop_edge 0 pwl(0 0 {4n-shift+skew} 0 {4n-shift+skew+edge} {vdd})

* start, stop and tap bias: the core's calibration path (tdc_offset_core.spice), or the TDC alone
* (tdc_offset_alone.spice), as sim/tdc.py chooses
.include "front.spice"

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

Xtdc start stop trim0 trim1 trim2 trim3 vtn vtp q0 q1 q2 q3 q4 q5 q6 q7 q8 vdda 0 tdc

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

* Only the first conversion runs the clear. At 3.7 ns, what the clear has left away from the
* operating point lies almost all on the tap bias lines, still settling from its kick, and on the
* floating nodes b and qb of every flop. Every later conversion forces these to their values at
* 3.7 ns in its operating point, with the sources 3.7 ns earlier (shift) and the clear beyond its
* end (clear_at), and the rest of the circuit settles around them. Its thresholds then match those
* of conversions with their own clear within 0.14 ps, the time-step accuracy of these tolerances.
* The clear never moves tap5, so one state serves every trim code. The first conversion forces
* the operating point's own values, which changes nothing. The names are the extraction's, and
* sim/tdc.py renames them for the schematic.
.ic v(vtn)={state_vtn} v(vtp)={state_vtp}
.ic v(xtdc.xflop0_b)={state_b0} v(xtdc.xflop0_qb)={state_qb0}
.ic v(xtdc.xflop1_b)={state_b1} v(xtdc.xflop1_qb)={state_qb1}
.ic v(xtdc.xflop2_b)={state_b2} v(xtdc.xflop2_qb)={state_qb2}
.ic v(xtdc.xflop3_b)={state_b3} v(xtdc.xflop3_qb)={state_qb3}
.ic v(xtdc.xflop4_b)={state_b4} v(xtdc.xflop4_qb)={state_qb4}
.ic v(xtdc.xflop5_b)={state_b5} v(xtdc.xflop5_qb)={state_qb5}
.ic v(xtdc.xflop6_b)={state_b6} v(xtdc.xflop6_qb)={state_qb6}
.ic v(xtdc.xflop7_b)={state_b7} v(xtdc.xflop7_qb)={state_qb7}
.ic v(xtdc.xflop8_b)={state_b8} v(xtdc.xflop8_qb)={state_qb8}

.csparam vdd_level={vdd}
.csparam edge_time={edge}
.csparam core_path={core}

.control
* skews between the ref nodes on the core's path, else at the TDC's ports
set skew_start = start
set skew_stop = stop
if core_path = 1
  set skew_start = xrefa.ref
  set skew_stop = xrefb.ref
end
set kept = ( $skew_start $skew_stop start stop q0 q1 q2 q3 q4 q5 q6 q7 q8 xtdc.tap5 xtdc.tap6 xtdc.clk xtdc.xflop4_x )
set state_nodes = ( vtn vtp xtdc.xflop0_b xtdc.xflop1_b xtdc.xflop2_b xtdc.xflop3_b xtdc.xflop4_b xtdc.xflop5_b xtdc.xflop6_b xtdc.xflop7_b xtdc.xflop8_b xtdc.xflop0_qb xtdc.xflop1_qb xtdc.xflop2_qb xtdc.xflop3_qb xtdc.xflop4_qb xtdc.xflop5_qb xtdc.xflop6_qb xtdc.xflop7_qb xtdc.xflop8_qb )
set state_params = ( state_vtn state_vtp state_b0 state_b1 state_b2 state_b3 state_b4 state_b5 state_b6 state_b7 state_b8 state_qb0 state_qb1 state_qb2 state_qb3 state_qb4 state_qb5 state_qb6 state_qb7 state_qb8 )
let half = 0.5 * vdd_level

* Every conversion is one short transient, and the run keeps its mismatch across alterparam,
* reset and alter. The skew asked for is the skew at those nodes, so each conversion corrects the
* source by what the two input buffers added in the one before. Values that must outlive a
* transient live in vectors made before the first one.

* held nodes at the operating point, for the first conversion's .ic
* A plain op ignores .ic, so these are the circuit's own values.
let restore_at = 3.7e-9
let natural = vector(20) * 0
let held = vector(20) * 0
let have_state = 0
let loaded = 0
op
let n = 0
foreach node $state_nodes
  let natural[n] = v($node)
  let n = n + 1
end
destroy all

* The centre flop turns when its first stage x starts to fall (x through 0.7 vdd) a setup time
* after its clock, and that setup is the same at every trim code within about 1 ps, because x
* already carries the slower tap5 edge of a higher code. At mid-rail on tap5 the setup grew by up
* to 3.6 ps a code. Each conversion measures the delay from start to the fall of x less the
* stop-to-clock delay (guide_ps), so every reading bounds the setup and the bounds give a window
* for the threshold at any code. The fall of x moves by about 0.3 ps for each ps of skew,
* because the clock cuts the pull-up of x, so the guide is good near the threshold only and the
* window follows the latest conversion at the code. The windows only save conversions, and
* sim/tdc.py takes each threshold between two readings at its own code.
let none = 1e6
let x_level = 0.7 * vdd_level
let guide_margin_ps = 2
let target_trim_ps = 2
let target_raw_ps = 6
let first_step_ps = 8
let most_steps = 12
let buffers_ps = vector(2) * 0
let setup = vector(2) * 0
let setup[0] = -none
let setup[1] = none
let guide_by_code = vector(16) * 0 - none
let zero_at = vector(16) * 0 - none
let one_at = vector(16) * 0 + none
let found = vector(2) * 0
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
  let step = 0
  let weight = 8

  * A trim search that ended on a rail bounds the setup from one side only, and the search then
  * steps out from that side, twice as far each time.
  let widen_ps = 0.8 * target_ps
  if (setup[0] < -1e5) | (setup[1] > 1e5)
    let widen_ps = first_step_ps
  end
  let searching = 1
  while searching
    let wanted_ps = 0
    if search = 1
      let code_now = found[0] + weight
    else
      let below = zero_at[code_now]
      let above = one_at[code_now]
      if above - below <= target_ps
        break
      end
      if step ge most_steps
        break
      end

      * window from the setup bounds and the latest guide at this code, within its readings
      * Code 0 is never a trial, so its guide comes from the first two trials.
      let guide_ps = guide_by_code[code_now]
      if guide_ps < -1e5
        let slope = (guide_by_code[found[1]] - guide_by_code[8]) / (found[1] - 8)
        let guide_ps = guide_by_code[8] + slope * (code_now - 8)
      end
      let low = guide_ps + setup[0] - guide_margin_ps
      let high = guide_ps + setup[1] + guide_margin_ps
      if setup[0] > setup[1]
        let low = guide_ps + setup[1] - guide_margin_ps
        let high = guide_ps + setup[0] + guide_margin_ps
      end
      if setup[0] < -1e5
        let low = -none
      end
      if setup[1] > 1e5
        let high = none
      end
      if below > low
        let low = below
      end
      if above < high
        let high = above
      end
      if low >= high
        let low = below
        let high = above
      end

      * A window open on one side is stepped out from the other, twice as far each time. A
      * narrow one is closed by one conversion just inside it from the side a reading
      * confirms, and a wide one is halved.
      if low < -1e5
        let wanted_ps = high - widen_ps
        let widen_ps = widen_ps * 2
      else
        if high > 1e5
          let wanted_ps = low + widen_ps
          let widen_ps = widen_ps * 2
        else
          let wanted_ps = (low + high) / 2
          if high - low <= target_ps
            if above <= high
              let wanted_ps = above - 0.9 * target_ps
            else
              if below >= low
                let wanted_ps = below + 0.9 * target_ps
              end
            end
          end
        end
      end
    end

    * Later conversions start from the clear's state, unless the stop would come within 0.2 ns of
    * their start of time.
    let source = (wanted_ps - buffers_ps[0]) * 1e-12
    let restored = have_state
    if source < restore_at - 3.8e-9
      let restored = 0
    end
    let shift = restored * restore_at

    * Once the circuit holds the restored state, only the stop edge and the trim bits change,
    * and alter sets them without the reset's new parse (about 0.2 CPU-s).
    if restored & loaded
      let stop_wave = vector(6) * 0
      let stop_wave[2] = 4e-9 - shift + source
      let stop_wave[4] = 4e-9 - shift + source + edge_time
      let stop_wave[5] = vdd_level
      alter @vstop[pwl] = stop_wave
      foreach bit 0 1 2 3
        let level = vdd_level * (1 - floor(code_now / 2^$bit) + 2 * floor(code_now / 2^($bit + 1)))
        alter vt$bit dc = $&level
      end
    else
      alterparam skew = $&source
      alterparam trim = $&code_now
      alterparam shift = $&shift
      if restored
        alterparam clear_at = 1
        let values = held
      else
        alterparam clear_at = 0.3n
        let values = natural
      end
      let n = 0
      foreach parameter $state_params
        let value = values[n]
        alterparam $parameter = $&value
        let n = n + 1
      end
      reset
      save $kept
      if have_state = 0
        save $state_nodes
      end
      let loaded = restored
    end
    let tend = 4e-9 - shift + source + 5.5e-9
    tran 5p $&tend 0 200p

    * read as the logic does, half a reference period after the stop
    let stop_rise = 2 - restored
    meas tran t_start when v($skew_start)=half rise=1
    meas tran t_stop when v($skew_stop)=half rise=$&stop_rise
    meas tran t_clock when v(xtdc.clk)=half rise=last
    meas tran t_tap5 when v(xtdc.tap5)=half rise=1
    meas tran t_tap6 when v(xtdc.tap6)=half rise=1
    meas tran t_x when v(xtdc.xflop4_x)=x_level fall=last
    let read = t_stop + 5e-9
    let measured_ps = (t_stop - t_start) * 1e12
    let buffers_ps[0] = measured_ps - source * 1e12
    let guide_ps = ((t_x - t_start) - (t_clock - t_stop)) * 1e12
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
    if have_state = 0
      let n = 0
      foreach node $state_nodes
        meas tran level find v($node) at=$&restore_at
        let held[n] = level
        let n = n + 1
      end
      let have_state = 1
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

    let guide_by_code[$&code_now] = guide_ps
    if flop_reading
      if measured_ps - guide_ps < setup[1]
        let setup[1] = measured_ps - guide_ps
      end
      if measured_ps < one_at[code_now]
        let one_at[$&code_now] = measured_ps
      end
    else
      if measured_ps - guide_ps > setup[0]
        let setup[0] = measured_ps - guide_ps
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
