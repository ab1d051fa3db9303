* Line band table, ring closed through a multiplexer stand-in, schematic
.include "header.spice"
.include "design.spice"
.option method=trap

Vline vddl 0 {vdd}
Vdac vdda 0 {vdd}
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

Xdac d0 d1 d2 d3 d4 d5 d6 en vbn vbp vtn vtp vdda 0 dac
Xline mux_out ring vbn vbp band0 band1 band2 vddl 0 line

* multiplexer stand-in
* The ring path of the injection multiplexer with the reference side idle: a two-high
* stack into an output inverter, as the multiplexer is drawn.
XMm3 mux_b ring m3 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1
XMm4 m3 vdd 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1
XMm5 mp 0 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
XMm8 mux_b ring mp vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
XMo1 mux_out mux_b vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1
XMo2 mux_out mux_b 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
Cmux_b mux_b 0 6f   $ other gates and wire
Cmux mux_out 0 20f  $ clock gate and wire
Cring ring 0 13f    $ divider clock, start latch and wire

.ic v(mux_out)=0 v(ring)=0

.control
let codes = vector(3)
compose codes values 0 64 127
let f = vector(24)
let b = 0
while b < 8
  let level0 = (b - 2 * floor(b / 2)) * 1.8
  let level1 = (floor(b / 2) - 2 * floor(b / 4)) * 1.8
  let level2 = floor(b / 4) * 1.8
  alter vk0 dc=$&level0
  alter vk1 dc=$&level1
  alter vk2 dc=$&level2
  let j = 0
  while j < 3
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
    let n = 3 * b + j
    set last = $curplot
    tran 15p 60n 0 15p
    meas tran t6 when v(ring)=0.9 rise=6
    meas tran t16 when v(ring)=0.9 rise=16
    meas tran il avg i(vline) from=t6 to=t16
    meas tran id avg i(vdac) from=t6 to=t16
    meas tran vs avg v(vddl) from=t6 to=t16
    let fnow = 10e-6 / (t16 - t6)
    let pl = -il * vs * 1e3
    let pd = -id * vs * 1e3
    echo "band $&b code $&code: f_mhz = $&fnow line_mw = $&pl dac_mw = $&pd"
    set fvalue = $&fnow
    setplot $last
    let f[n] = $fvalue
    let j = j + 1
  end
  let b = b + 1
end

* figures
let f_low_mhz = f[0]
let f_high_mhz = f[23]
let overlap_pct = 1000
let b = 0
while b < 7
  let low = 3 * b
  let high = 3 * b + 3
  let shared = f[low + 2] - f[high]
  let narrower = min(f[low + 2] - f[low], f[high + 2] - f[high])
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
