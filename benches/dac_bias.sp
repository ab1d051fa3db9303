* DAC bias currents against code, schematic
.include "header.spice"
.include "design.spice"
.option method=trap

Vdd vdd 0 {vdd}

* code inputs through standard cells
Vc0 c0 0 0
Vc1 c1 0 0
Vc2 c2 0 0
Vc3 c3 0 0
Vc4 c4 0 0
Vc5 c5 0 0
Vc6 c6 0 0
Ven cen 0 {vdd}
Xb0 c0 0 0 vdd vdd d0 sky130_fd_sc_hd__buf_2
Xb1 c1 0 0 vdd vdd d1 sky130_fd_sc_hd__buf_2
Xb2 c2 0 0 vdd vdd d2 sky130_fd_sc_hd__buf_2
Xb3 c3 0 0 vdd vdd d3 sky130_fd_sc_hd__buf_2
Xb4 c4 0 0 vdd vdd d4 sky130_fd_sc_hd__buf_2
Xb5 c5 0 0 vdd vdd d5 sky130_fd_sc_hd__buf_2
Xb6 c6 0 0 vdd vdd d6 sky130_fd_sc_hd__buf_2
Xbe cen 0 0 vdd vdd en sky130_fd_sc_hd__buf_2

Vdac vdda 0 {vdd}
Xdac d0 d1 d2 d3 d4 d5 d6 en vbn vbp vtn vtp vdda 0 dac

* mirrors of the line and tap starve devices
Vsn sn 0 0.9
Vsp sp 0 0.9
Vtn tn 0 0.9
Vtp tp 0 0.9
XMsn sn vbn 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
XMsp sp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1
XMtn tn vtn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XMtp tp vtp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1

.control
let codes = vector(8)
compose codes values 0 1 2 32 63 64 127 (-1)
let k = 0
while k < 8
  let code = codes[k]
  let bit = 0
  let rest = code
  if code < 0
    alter ven dc=0
    let rest = 0
  end
  while bit < 7
    let value = rest - 2 * floor(rest / 2)
    let rest = floor(rest / 2)
    let level = value * 1.8
    if bit = 0
      alter vc0 dc=$&level
    end
    if bit = 1
      alter vc1 dc=$&level
    end
    if bit = 2
      alter vc2 dc=$&level
    end
    if bit = 3
      alter vc3 dc=$&level
    end
    if bit = 4
      alter vc4 dc=$&level
    end
    if bit = 5
      alter vc5 dc=$&level
    end
    if bit = 6
      alter vc6 dc=$&level
    end
    let bit = bit + 1
  end
  op
  let i_line_n = -i(vsn) * 1e6
  let i_line_p = i(vsp) * 1e6
  let i_tn = -i(vtn) * 1e6
  let i_tp = i(vtp) * 1e6
  let i_dac = -i(vdac) * 1e6
  echo "code $&code: vbn = $&v(vbn) vbp = $&v(vbp) vtn = $&v(vtn) vtp = $&v(vtp) i_n_ua = $&i_line_n i_p_ua = $&i_line_p i_tn_ua = $&i_tn i_tp_ua = $&i_tp i_supply_ua = $&i_dac"
  let k = k + 1
end
.endc
.end
