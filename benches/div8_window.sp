* div8_window: select window of the divider alone, clocked like the ring at 800 MHz, schematic
.include "header.spice"
.include "design.spice"

.param period=1.25n edge=150p

Vdd vdd 0 {vdd}

* ring clock through 50 ohm with starved edges, reference at a eighth of its rate
Vclk clk_src 0 pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
Rclk clk_src clk 50
Cclk clk 0 14f   $ line input, refbuf's multiplexer and wire
Vref ref_src 0 pulse(0 {vdd} 3.1n 100p 100p {4*period-100p} {8*period})
Rref ref_src ref_a 50
Xrefbuf ref_a 0 0 vdd vdd ref_sync sky130_fd_sc_hd__buf_2
Vrst rst_src 0 pwl(0 0 9n 0 9.1n {vdd})
Rrst rst_src rst_a 50
Xrst rst_a 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_2

Xdut clk rst_n ref_sync sel clk_div vdd 0 div8
Csel sel 0 20f   $ refbuf's flop, precharge, start gate and wire
Cclk_div clk_div 0 5f

.option method=trap
.tran 1p 60n 0 5p

.control
run
let half = 0.5 * v(vdd)[0]

* window of the fourth divided cycle after release
meas tran sel_up when v(sel)=0.9 rise=1 td=40n
let from = sel_up - 800p
meas tran clk_down when v(clk)=0.9 fall=1 td=$&from
meas tran clk_up when v(clk)=0.9 rise=1 td=$&sel_up
meas tran sel_down when v(sel)=0.9 fall=1 td=$&sel_up
meas tran clk_next when v(clk)=0.9 fall=1 td=$&clk_up
let open_ps = (sel_up - clk_down) * 1e12
let close_ps = (sel_down - clk_up) * 1e12
let margin_ps = (clk_next - sel_down) * 1e12
meas tran sel_count_a when v(sel)=0.9 rise=1 td=20n
meas tran sel_count_b when v(sel)=0.9 rise=4 td=20n
let window_period_ns = (sel_count_b - sel_count_a) / 3 * 1e9

echo "results"
print open_ps close_ps margin_ps window_period_ns
wrdata div8_window.txt v(clk) v(sel) v(xdut.late) v(xdut.upper_zero) v(xdut.count0)
.endc
.end
