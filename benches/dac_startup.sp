* DAC bias start-up after enable, schematic
.include "header.spice"
.include "design.spice"
.option method=trap

Vdd vdd 0 {vdd}
Vdac vdda 0 {vdd}

* code 62 and enable through standard cells
Vc0 c0 0 0
Vc1 c1 0 {vdd}
Vc2 c2 0 {vdd}
Vc3 c3 0 {vdd}
Vc4 c4 0 {vdd}
Vc5 c5 0 {vdd}
Vc6 c6 0 0
Ven cen 0 pulse(0 {vdd} 20n 100p 100p 1u 2u)
Xb0 c0 0 0 vdd vdd d0 sky130_fd_sc_hd__buf_2
Xb1 c1 0 0 vdd vdd d1 sky130_fd_sc_hd__buf_2
Xb2 c2 0 0 vdd vdd d2 sky130_fd_sc_hd__buf_2
Xb3 c3 0 0 vdd vdd d3 sky130_fd_sc_hd__buf_2
Xb4 c4 0 0 vdd vdd d4 sky130_fd_sc_hd__buf_2
Xb5 c5 0 0 vdd vdd d5 sky130_fd_sc_hd__buf_2
Xb6 c6 0 0 vdd vdd d6 sky130_fd_sc_hd__buf_2
Xbe cen 0 0 vdd vdd en sky130_fd_sc_hd__buf_2

Xdac d0 d1 d2 d3 d4 d5 d6 en vbn vbp vtn vtp vdda 0 dac

* line starve gates, eight a side
Vsn sn 0 0.9
Vsp sp 0 0.9
XMsn sn vbn 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 m=8 mult=8
XMsp sp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1 m=8 mult=8

* TDC control pairs, nine cells of two
Vtn tn 0 0.9
Vtp tp 0 0.9
XMtn tn vtn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 m=18 mult=18
XMtp tp vtp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 m=18 mult=18

.control
tran 0.1n 600n 0 0.1n

* off state just before enable
meas tran off_vbn find v(vbn) at=19n
meas tran off_vbp find v(vbp) at=19n
meas tran off_vtn find v(vtn) at=19n
meas tran off_vtp find v(vtp) at=19n

* settling into a 1 % band about the final values
let last = length(time) - 1
let settle = 0
foreach node vbn vbp vtn vtp
  let wave = v($node)
  let final = wave[last]
  let outside = abs(wave - final) gt 0.01 * abs(final)
  let entry = (vecmax(time * outside) - 20e-9) * 1e9
  echo "final_$node = $&final settle_ns_$node = $&entry"
  if entry > settle
    let settle = entry
  end
end
echo "settle_ns = $&settle"

* multiplier and reference nodes
foreach node xdac.pgate xdac.ngate xdac.nref
  let wave = v($node)
  let final = wave[last]
  let outside = abs(wave - final) gt 0.01 * abs(final)
  let entry = (vecmax(time * outside) - 20e-9) * 1e9
  echo "final_$node = $&final settle_ns_$node = $&entry"
end

* static currents at the end
let i_supply = -i(vdac)[last] * 1e6
let i_line_n = -i(vsn)[last] * 1e6
let i_line_p = i(vsp)[last] * 1e6
let i_tn = -i(vtn)[last] * 1e6
let i_tp = i(vtp)[last] * 1e6
echo "i_supply_ua = $&i_supply i_n_ua = $&i_line_n i_p_ua = $&i_line_p i_tn_ua = $&i_tn i_tp_ua = $&i_tp"
.endc
.end
