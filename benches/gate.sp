* gate: clock gate and buffer, enable toggled at 16 phases of the clock, 250 fF load
.include "header.spice"
.include "design.spice"

* One enable burst every 14 periods plus a sixteenth, so the 16 bursts walk their
* edges through one whole clock period. Falling edges sit half a step off the rising ones.
.param period=1.25n
.param burst={14*period+period/16}
.param width={8*period+period/32}
.param start={4*period}
.param stop={start+16*burst-period}

Vdd vdd 0 {vdd}
Vgate vdd_gate 0 {vdd}

* clock, as the multiplexer drives it
Vclk clk_src 0 pulse(0 {vdd} 0 60p 60p {period/2-60p} {period})
Rclk clk_src clk_a 50
Xclkbuf clk_a 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4
Cclk clk 0 5f   $ wire and the line's input

* enable from the logic
Ven en_src 0 pulse(0 {vdd} {start} 60p 60p {width} {burst})
Ren en_src en_a 50
Xenbuf en_a 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
Cen en 0 2f   $ wire

* bias on throughout
Xbias vdd 0 0 vdd vdd bias_en sky130_fd_sc_hd__buf_2

Xdut clk en bias_en out vdd_gate 0 cgate
Cload out 0 250f

.option method=trap
.tran 1p {stop} 0 10p

.control
set wr_singlescale
set wr_vecnames
run

* supply power, four running periods of the first burst and two parked ones
* The control block can't read .param values, so the period is repeated here.
let period = 1.25e-9
let run_from = 8*period
let run_to = 12*period
let parked_from = 15*period
let parked_to = 17*period
meas tran i_run avg i(vgate) from=$&run_from to=$&run_to
meas tran i_parked avg i(vgate) from=$&parked_from to=$&parked_to
let power_mw = -i_run*mean(v(vdd_gate))*1e3
let parked_power_uw = -i_parked*mean(v(vdd_gate))*1e6
print power_mw parked_power_uw
wrdata gate_wave.txt v(out) v(clk) v(en) v(vdd_gate)
.endc
.end
