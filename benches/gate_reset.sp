* gate_reset: clock gate through a reset that stops its clock high and low, 250 fF load, schematic
.include "header.spice"
.include "design.spice"

.param period=1.25n

Vdd vdd 0 {vdd}
Vgate vdd_gate 0 {vdd}

* clocks as the multiplexer drives them
* The ring runs until 20.2 ns, stops there (high in one copy, low at 20.8 ns in the other)
* and runs again from 61 ns, each change in the phase it leaves the clock at.
Vclk clk_src 0 pulse(0 {vdd} 0 60p 60p {period/2-60p} {period})
Rclk clk_src clk_a 50
Vhold hold_src 0 pwl(0 0 20.15n 0 20.25n {vdd} 61.25n {vdd} 61.35n 0)
Rhold hold_src hold_a 50
Vrun run_src 0 pwl(0 {vdd} 20.75n {vdd} 20.85n 0 60.85n 0 60.95n {vdd})
Rrun run_src run_a 50
Xor clk_a hold_a 0 0 vdd vdd stopped_high sky130_fd_sc_hd__or2_1
Xand clk_a run_a 0 0 vdd vdd stopped_low sky130_fd_sc_hd__and2_1
Xbuf_high stopped_high 0 0 vdd vdd clk_high sky130_fd_sc_hd__clkbuf_4
Xbuf_low stopped_low 0 0 vdd vdd clk_low sky130_fd_sc_hd__clkbuf_4
Cclk_high clk_high 0 5f   $ wire and the line's input
Cclk_low clk_low 0 5f

* enable and bias from the logic
* Reset at 20.1 ns drops both at once, the bias returns at 60 ns and the enable stays low.
Ven en_src 0 pwl(0 0 5n 0 5.1n {vdd} 20.05n {vdd} 20.15n 0)
Ren en_src en_a 50
Xenbuf en_a 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
Vbias bias_src 0 pwl(0 {vdd} 20.05n {vdd} 20.15n 0 60n 0 60.1n {vdd})
Rbias bias_src bias_a 50
Xbiasbuf bias_a 0 0 vdd vdd bias_en sky130_fd_sc_hd__buf_2
Cen en 0 4f   $ wire to both copies
Cbias bias_en 0 4f

Xhigh clk_high en bias_en out_high vdd_gate 0 cgate
Xlow clk_low en bias_en out_low vdd_gate 0 cgate
Cload_high out_high 0 250f
Cload_low out_low 0 250f

.option method=trap
.tran 1p 80n 0 10p

.control
set wr_singlescale
set wr_vecnames
run

* output while open, in reset and after the bias returns
meas tran open_high max v(out_high) from=10n to=20n
meas tran open_low max v(out_low) from=10n to=20n
meas tran reset_high max v(out_high) from=22n to=60n
meas tran reset_low max v(out_low) from=22n to=60n
meas tran restart_high max v(out_high) from=60n to=80n
meas tran restart_low max v(out_low) from=60n to=80n
let reset_high_mv = reset_high * 1e3
let reset_low_mv = reset_low * 1e3
let restart_high_mv = restart_high * 1e3
let restart_low_mv = restart_low * 1e3
echo "results"
print open_high open_low reset_high_mv reset_low_mv restart_high_mv restart_low_mv
wrdata gate_reset.txt v(out_high) v(out_low) v(clk_high) v(clk_low) v(en) v(bias_en)
.endc
.end
