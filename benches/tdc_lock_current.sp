* tdc_lock_current: the TDC's tap current from the DAC's replica at one code, for the TDC benches' bias
* defaults, before the header so that --param overrides them
.param code=64
.include "header.spice"
.include "design.spice"

.func bit(value, index) {vdd * (floor(value / pwr(2, index)) - 2 * floor(value / pwr(2, index + 1)))}
.func low_when(value, index) {vdd - bit(value, index)}

Vdd vdd 0 {vdd}
Vdac vdda 0 {vdd}

* code through inv_1, as in the core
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

.control
op
let tap_current_ua = @m.xdac.xmtn.msky130_fd_pr__nfet_01v8[id] * 1e6
let vtn_v = v(vtn)
let vtp_v = v(vtp)
echo "tap_current_ua = $&tap_current_ua"
echo "vtn_v = $&vtn_v"
echo "vtp_v = $&vtp_v"
.endc
.end
