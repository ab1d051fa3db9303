* model_line: ring frequency at code 64 in every band, then more codes in the bands nearest the targets
* defaults, before the header so that --param overrides them
.param target_low=600 target_high=800 fit=1 band_first=0 band_last=7
.include "header.spice"
.include "design.spice"

* The ring's period moves by up to 2 % with the time step at the default reltol, against 0.15 % a
* DAC code, and settles to 0.01 % at 1e-4, where 25 steps a period are enough.
.option method=trap reltol=1e-4

Vline vddl 0 {vdd}
Vdac vdda 0 {vdd}
Vbuf vddb 0 {vdd}
Vlogic vdd 0 {vdd}

* settings read back by the control block
Vtarget_low target_low 0 {target_low}
Vtarget_high target_high 0 {target_high}
Vfit fit 0 {fit}
Vband_first band_first 0 {band_first}
Vband_last band_last 0 {band_last}

* band and code inputs through standard cells
Vk0 k0 0 0
Vk1 k1 0 0
Vk2 k2 0 0
Vc0 c0 0 0
Vc1 c1 0 0
Vc2 c2 0 0
Vc3 c3 0 0
Vc4 c4 0 0
Vc5 c5 0 0
Vc6 c6 0 0
Ven cen 0 {vdd}
Xk0 k0 0 0 vdd vdd band0 sky130_fd_sc_hd__buf_2
Xk1 k1 0 0 vdd vdd band1 sky130_fd_sc_hd__buf_2
Xk2 k2 0 0 vdd vdd band2 sky130_fd_sc_hd__buf_2
Xb0 c0 0 0 vdd vdd d0 sky130_fd_sc_hd__buf_2
Xb1 c1 0 0 vdd vdd d1 sky130_fd_sc_hd__buf_2
Xb2 c2 0 0 vdd vdd d2 sky130_fd_sc_hd__buf_2
Xb3 c3 0 0 vdd vdd d3 sky130_fd_sc_hd__buf_2
Xb4 c4 0 0 vdd vdd d4 sky130_fd_sc_hd__buf_2
Xb5 c5 0 0 vdd vdd d5 sky130_fd_sc_hd__buf_2
Xb6 c6 0 0 vdd vdd d6 sky130_fd_sc_hd__buf_2
Xbe cen 0 0 vdd vdd en sky130_fd_sc_hd__buf_2

* reference held low, injection and calibration off
Vref refsrc 0 0
Rref refsrc ref_in 50

Xdac d0 d1 d2 d3 d4 d5 d6 en vbn vbp vtn vtp vdda 0 dac
Xline mux_out ring vbn vbp band0 band1 band2 vddl 0 line
Xrefbuf ref_in ring 0 0 0 mux_out tdc_start tdc_stop clk_ref vddb 0 refbuf
Xdiv8 ring vdd clk_ref window clk_div vdd 0 div8
Xcgate mux_out 0 clk_out vdd 0 cgate

* the TDC's replica bias and inputs, and the logic's clocks
Cw_vtn vtn 0 30f
Cw_vtp vtp 0 30f
Cw_mux mux_out 0 8f
Cw_ring ring 0 6f
Cw_window window 0 3f
Cw_start tdc_start 0 4f
Cw_stop tdc_stop 0 4f
Cw_clk_ref clk_ref 0 4f
Cw_clk_div clk_div 0 2f
Cout clk_out 0 250f

.ic v(mux_out)=0

.control
* settings, read back from their sources in a short first run
set main = $curplot
tran 1p 10p
let setting_low = v(target_low)[0]
let setting_high = v(target_high)[0]
let setting_fit = v(fit)[0]
let setting_first = v(band_first)[0]
let setting_last = v(band_last)[0]
set target_low_mhz = $&setting_low
set target_high_mhz = $&setting_high
set fit_run = $&setting_fit
set band_first = $&setting_first
set band_last = $&setting_last
setplot $main

* Jobs are a band and a code. A fit run measures code 64 in every band and then codes 0, 32, 96
* and 127 in the bands nearest the two targets. Otherwise the run measures code 64 from band_first
* to band_last.
let job_band = vector(40)
let job_code = vector(40)
let f64 = vector(8)
let jobs = 0
let b = 0
while b < 8
  if $fit_run > 0.5 | (b > $band_first - 0.5 & b < $band_last + 0.5)
    let job_band[jobs] = b
    let job_code[jobs] = 64
    let jobs = jobs + 1
  end
  let b = b + 1
end
let searched = jobs
let span = 40e-9
let step = 40e-12
let j = 0
while j < jobs
  let b = job_band[j]
  let code = job_code[j]
  let level0 = (b - 2 * floor(b / 2)) * 1.8
  let level1 = (floor(b / 2) - 2 * floor(b / 4)) * 1.8
  let level2 = floor(b / 4) * 1.8
  alter vk0 dc=$&level0
  alter vk1 dc=$&level1
  alter vk2 dc=$&level2
  let rest = code
  let bit = 0
  while bit < 7
    let level = (rest - 2 * floor(rest / 2)) * 1.8
    let rest = floor(rest / 2)
    set source = vc$&bit
    alter $source dc=$&level
    let bit = bit + 1
  end

  * Seven ring periods at the band's own speed, the last four measured. Code 0 is the slowest of
  * a band and opens it with a long span; later codes are faster, so the span of the code before
  * them serves.
  if j > searched - 0.5 & code = 0
    let span = 7.5e-6 / (0.6 * f64[b])
    let step = 40e-3 / f64[b]
  end
  set last = $curplot
  tran $&step $&span 0 $&step
  meas tran t_first when v(ring)=0.9 rise=3
  meas tran t_last when v(ring)=0.9 rise=7
  let fnow = 4e-6 / (t_last - t_first)
  echo "band $&b code $&code: f_mhz = $&fnow"
  set fvalue = $&fnow
  setplot $last
  let span = 7.5e-6 / $fvalue
  let step = 40e-3 / $fvalue
  if code = 64
    let f64[b] = $fvalue
  end

  * bands nearest the targets at code 64
  if $fit_run > 0.5 & j = 7
    let low = 0
    let high = 0
    let b = 1
    while b < 8
      if abs(f64[b] - $target_low_mhz) < abs(f64[low] - $target_low_mhz)
        let low = b
      end
      if abs(f64[b] - $target_high_mhz) < abs(f64[high] - $target_high_mhz)
        let high = b
      end
      let b = b + 1
    end
    echo "fit bands $&low and $&high"
    let b = 0
    while b < 8
      if b = low | b = high
        foreach extra 0 32 96 127
          let job_band[jobs] = b
          let job_code[jobs] = $extra
          let jobs = jobs + 1
        end
      end
      let b = b + 1
    end
  end
  let j = j + 1
end
.endc
.end
