* Ring period with the clock gate parked and open, free-running core on transistors, schematic
.param band=4 code=71 trim=8
.include "header.spice"
.include "design.spice"
.option method=trap

.func bit(value, index) {vdd * (floor(value / pwr(2, index)) - 2 * floor(value / pwr(2, index + 1)))}
.func low_when(value, index) {vdd - bit(value, index)}

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* reference held low, injection off
vref ref_source 0 0
rref ref_source ref_in 50

* logic controls, active low at the core's interface cells
* gate_en is asserted at 40 ns and released at 70 ns, through 50 ohm with 100 ps edges.
vdac0 dac0_n 0 {low_when(code, 0)}
vdac1 dac1_n 0 {low_when(code, 1)}
vdac2 dac2_n 0 {low_when(code, 2)}
vdac3 dac3_n 0 {low_when(code, 3)}
vdac4 dac4_n 0 {low_when(code, 4)}
vdac5 dac5_n 0 {low_when(code, 5)}
vdac6 dac6_n 0 {low_when(code, 6)}
vband0 band0_n 0 {low_when(band, 0)}
vband1 band1_n 0 {low_when(band, 1)}
vband2 band2_n 0 {low_when(band, 2)}
vtrim0 trim0_n 0 {low_when(trim, 0)}
vtrim1 trim1_n 0 {low_when(trim, 1)}
vtrim2 trim2_n 0 {low_when(trim, 2)}
vtrim3 trim3_n 0 {low_when(trim, 3)}
vbias bias_en_n 0 0
vinj inj_en_n 0 {vdd}
vcal cal_n 0 {vdd}
vrst div_rst_n_n 0 0
vgate gate_source 0 pwl(0 {vdd} 39.95n {vdd} 40.05n 0 69.95n 0 70.05n {vdd})
rgate gate_source gate_en_n 50

xcore ref_in dac0_n dac1_n dac2_n dac3_n dac4_n dac5_n dac6_n band0_n band1_n band2_n
+ trim0_n trim1_n trim2_n trim3_n bias_en_n inj_en_n cal_n div_rst_n_n gate_en_n
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 clk_ref clk_div clk_out vdda vddd 0 tutvane_core

* loads: the logic's inputs and the output pad
cload clk_out 0 250f
cl_clk_ref clk_ref 0 2f
cl_clk_div clk_div 0 2f
cl_q0 q0 0 2f
cl_q1 q1 0 2f
cl_q2 q2 0 2f
cl_q3 q3 0 2f
cl_q4 q4 0 2f
cl_q5 q5 0 2f
cl_q6 q6 0 2f
cl_q7 q7 0 2f
cl_q8 q8 0 2f

.ic v(xcore.mux_out)=0
.csparam vdd_level={vdd}
.tran 2p 100n 0 10p

.control
set wr_singlescale
set wr_vecnames
run
let half = 0.5 * vdd_level

* mean period over 12 ring periods in each stretch
meas tran parked_a when v(xcore.mux_out)=half rise=1 td=22n
meas tran parked_b when v(xcore.mux_out)=half rise=13 td=22n
meas tran open_a when v(xcore.mux_out)=half rise=1 td=52n
meas tran open_b when v(xcore.mux_out)=half rise=13 td=52n
meas tran again_a when v(xcore.mux_out)=half rise=1 td=82n
meas tran again_b when v(xcore.mux_out)=half rise=13 td=82n
let parked_ps = (parked_b - parked_a) / 12 * 1e12
let open_ps = (open_b - open_a) / 12 * 1e12
let again_ps = (again_b - again_a) / 12 * 1e12
let shift_8_ps = 8 * (open_ps - (parked_ps + again_ps) / 2)

* output edges into 250 fF while open
let low_level = 0.2 * vdd_level
let high_level = 0.8 * vdd_level
meas tran rise_a when v(clk_out)=low_level rise=2 td=52n
meas tran rise_b when v(clk_out)=high_level rise=1 td=$&rise_a
meas tran fall_a when v(clk_out)=high_level fall=2 td=52n
meas tran fall_b when v(clk_out)=low_level fall=1 td=$&fall_a
let out_rise_ps = (rise_b - rise_a) * 1e12
let out_fall_ps = (fall_b - fall_a) * 1e12

echo "results"
print parked_ps open_ps again_ps shift_8_ps out_rise_ps out_fall_ps
wrdata gate_load.txt v(xcore.mux_out) v(xcore.ring) v(clk_out) v(xcore.gate_en) v(xcore.xcgate.open)
+ v(xcore.xcgate.clkb) v(xcore.xcgate.gate_b)
.endc
.end
