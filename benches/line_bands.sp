* Line band table, ring closed through refbuf with its loads, schematic
* The figures need codes 0 and 127 of every band. table=1 adds code 64 for the band table.
.param table=0
.include "header.spice"
.include "design.spice"
.option method=trap

Vline vddl 0 {vdd}
Vdac vdda 0 {vdd}
Vbuf vddb 0 {vdd}
Vlogic vdd 0 {vdd}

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
Xcgate mux_out 0 vdd clk_out vdd 0 cgate

* wire between blocks and the logic's inputs
Cw_mux mux_out 0 8f
Cw_ring ring 0 6f
Cw_window window 0 3f
Cw_start tdc_start 0 4f
Cw_stop tdc_stop 0 4f
Cw_clk_ref clk_ref 0 4f
Cw_clk_div clk_div 0 2f
Cout clk_out 0 250f

.ic v(mux_out)=0
.csparam table={table}

.control
if table > 0
  compose codes values 0 64 127
else
  compose codes values 0 127
end
let per_band = length(codes)
let f = vector(8 * per_band)
* Long enough for seven edges of band 0 at code 0 at the slowest corner (about 250 MHz at ss_cold)
let span = 50e-9
let step = 20e-12
let b = 0
while b < 8
  let level0 = (b - 2 * floor(b / 2)) * 1.8
  let level1 = (floor(b / 2) - 2 * floor(b / 4)) * 1.8
  let level2 = floor(b / 4) * 1.8
  alter vk0 dc=$&level0
  alter vk1 dc=$&level1
  alter vk2 dc=$&level2
  let j = 0
  while j < per_band
    let code = codes[j]
    let rest = code
    let bit = 0
    while bit < 7
      let level = (rest - 2 * floor(rest / 2)) * 1.8
      let rest = floor(rest / 2)
      set source = vc$&bit
      alter $source dc=$&level
      let bit = bit + 1
    end
    let n = per_band * b + j
    set last = $curplot
    tran $&step $&span 0 $&step
    meas tran t2 when v(ring)=0.9 rise=2
    meas tran t7 when v(ring)=0.9 rise=7
    meas tran il avg i(vline) from=t2 to=t7
    meas tran id avg i(vdac) from=t2 to=t7
    let fnow = 5e-6 / (t7 - t2)
    let pl = -il * v(vddl)[0] * 1e3
    let pd = -id * v(vdda)[0] * 1e3
    echo "band $&b code $&code: f_mhz = $&fnow line_mw = $&pl dac_mw = $&pd"
    set fvalue = $&fnow
    setplot $last
    let f[n] = $fvalue

    * The slowest code of a band sets the run length and a step of 50 a cycle for the rest
    * of the band and for the next band, whose code 0 is faster still.
    if j = 0
      let span = 8e-6 / f[n]
      let step = 20e-9 / f[n]
    end
    let j = j + 1
  end
  let b = b + 1
end

* figures
let top = per_band - 1
let f_low_mhz = f[0]
let f_high_mhz = f[8 * per_band - 1]
let overlap_pct = 1000
let b = 0
while b < 7
  let low = per_band * b
  let high = per_band * b + per_band
  let shared = f[low + top] - f[high]
  let narrower = min(f[low + top] - f[low], f[high + top] - f[high])
  let share = 100 * shared / narrower
  let next = b + 1
  echo "bands $&b and $&next: overlap $&share %"
  if share < overlap_pct
    let overlap_pct = share
  end
  let b = b + 1
end
echo "f_low_mhz = $&f_low_mhz"
echo "f_high_mhz = $&f_high_mhz"
echo "overlap_pct = $&overlap_pct"
.endc
.end
