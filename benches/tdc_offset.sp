* tdc_offset: centre flop threshold of the TDC before and after its 4-bit trim search, one mismatch sample
* defaults, before the header so that --param overrides them
.param it=35u skew=0 trim=8
.include "header.spice"
.include "design.spice"

* The flops decide within a few ps, and the default tolerances moved the q4 threshold by up
* to 7 ps against 1 ps steps. trtol=1 with reltol=1e-4 stays within 0.1 ps of them.
.option method=trap trtol=1 reltol=1e-4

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

* A stop alone at 0.3 ns clears every flop to zero, then the start comes at 2.5 ns and the stop
* skew later (negative: the stop first). Each conversion is its own transient, so the clear gives
* every one the same starting state and a threshold search can't depend on the order of its trials.
* Back-to-back conversions, where each flop starts from its last reading, are the closed loop's.
Vstart start_src 0 pwl(0 0 2.5n 0 2.58n {vdd})
Vstop stop_src 0 pwl(0 0 0.3n 0 0.38n {vdd} 0.8n {vdd} 0.88n 0 {2.5n+skew} 0 {2.58n+skew} {vdd})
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
save start stop q0 q1 q2 q3 q4 q5 q6 q7 q8
let half = 0.5 * vdd_level

* Every conversion is one short transient, and the run keeps its mismatch across alterparam
* and reset. The skew asked for is the skew at the TDC's ports, so each conversion corrects the
* source by what the two buffers added in the one before. Values that must outlive a
* transient live in vectors made before the first one.
* searches: q4 at mid code, the trim search at zero skew, q4 at the code found, q5 for the tap
let thresholds = vector(4)
let low = vector(4)
let high = vector(4)
let low[0] = -256
let high[0] = 256
let low[2] = -32
let high[2] = 32
let steps = vector(4)
let steps[0] = 7
let steps[1] = 4
let steps[2] = 5
let steps[3] = 6
let buffers_ps = vector(2)
let found = vector(2)
let searches = 4
let conversion = 0
let search = 0

while search < searches
  let flop = 4
  if search = 3
    let flop = 5
    let low[3] = thresholds[2] + 40
    let high[3] = thresholds[2] + 296
  end

  let step = 0
  let weight = 8
  while step < steps[search]
    let code_now = found[0]
    let wanted_ps = (low[search] + high[search]) / 2
    if search = 0
      let code_now = 8
    end
    if search = 1
      let code_now = found[0] + weight
      let wanted_ps = 0
    end
    let source = (wanted_ps - buffers_ps[0]) * 1e-12
    alterparam skew = $&source
    alterparam trim = $&code_now
    reset
    let tend = 2.5e-9 + source + 5.5e-9
    tran 5p $&tend 0 200p

    * read as the logic does, half a reference period after the stop
    meas tran t_start when v(start)=half rise=1
    meas tran t_stop when v(stop)=half rise=2
    let read = t_stop + 5e-9
    let measured_ps = (t_stop - t_start) * 1e12
    let buffers_ps[0] = measured_ps - source * 1e12
    set bits = ""
    foreach bit 0 1 2 3 4 5 6 7 8
      meas tran level find v(q$bit) at=$&read
      let reading = level gt half
      set bits = "$bits$&reading"
      if $bit = $&flop
        let flop_reading = reading
      end
    end
    echo "conversion $&conversion search $&search trim $&code_now skew_ps $&measured_ps bits $bits"

    if search = 1
      if flop_reading
        let found[0] = code_now
      end
    else
      if flop_reading
        let high[search] = wanted_ps
      else
        let low[search] = wanted_ps
      end
    end
    destroy all
    let weight = weight / 2
    let step = step + 1
    let conversion = conversion + 1
  end
  let thresholds[search] = (low[search] + high[search]) / 2
  let search = search + 1
end
.endc
.end
