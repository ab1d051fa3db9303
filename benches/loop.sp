Tutvane closed loop: six blocks, interface cells and the logic in d_cosim, locking and then taking a reference phase step
.include "header.spice"
.include "design.spice"
.include "build/cosim/tutvane_cosim.inc"

* run settings
* cycles bounds the run by count if lock never comes. After lock the run holds hold_cycles, steps
* the reference by step and goes on for after_cycles. With step=0 it ends after hold_cycles.
.param ref_mhz=100 cycles=144 hold_cycles=8 after_cycles=10 step=300p tmax=25p
.param ref_period={1u/ref_mhz}
.csparam ref_period={ref_period}
.csparam cycles={cycles}
.csparam hold_cycles={hold_cycles}
.csparam after_cycles={after_cycles}
.csparam step={step}
.csparam vdd={vdd}

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* reference through 50 ohm, first rising edge at 2 ns
vref ref_source 0 pulse(0 {vdd} 2n 100p 100p {ref_period/2-100p} {ref_period})
rref ref_source ref_in 50

* core
xcore ref_in dac0_n dac1_n dac2_n dac3_n dac4_n dac5_n dac6_n band0_n band1_n band2_n
+ trim0_n trim1_n trim2_n trim3_n bias_en_n inj_en_n cal_n div_rst_n_n gate_en_n
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 clk_ref clk_div clk_out vdda vddd 0 tutvane_core
cload clk_out 0 250f

* logic input loads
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

* reset, then register writes from sim/loop.py during the bias step
vrst rst_n 0 pwl(0 0 5n 0 5.1n {vdd})
.include "registers.spice"

* logic
* Vectors are listed most significant bit first: in[24:0] = {wdata, addr, we, q, clk_div, clk_ref, rst_n}
* and out[27:0] = {rdata, locked, gate_en, div_rst_n, cal, inj_en, bias_en, trim, band, dac}.
ato_logic [wdata7 wdata6 wdata5 wdata4 wdata3 wdata2 wdata1 wdata0 addr3 addr2 addr1 addr0 we
+ q8 q7 q6 q5 q4 q3 q2 q1 q0 clk_div clk_ref rst_n]
+ [l_wdata7 l_wdata6 l_wdata5 l_wdata4 l_wdata3 l_wdata2 l_wdata1 l_wdata0 l_addr3 l_addr2 l_addr1
+ l_addr0 l_we l_q8 l_q7 l_q6 l_q5 l_q4 l_q3 l_q2 l_q1 l_q0 l_clk_div l_clk_ref l_rst_n] to_logic
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
alogic [l_wdata7 l_wdata6 l_wdata5 l_wdata4 l_wdata3 l_wdata2 l_wdata1 l_wdata0 l_addr3 l_addr2
+ l_addr1 l_addr0 l_we l_q8 l_q7 l_q6 l_q5 l_q4 l_q3 l_q2 l_q1 l_q0 l_clk_div l_clk_ref l_rst_n]
+ [l_rdata7 l_rdata6 l_rdata5 l_rdata4 l_rdata3 l_rdata2 l_rdata1 l_rdata0 l_locked l_gate_en
+ l_div_rst_n l_cal l_inj_en l_bias_en l_trim3 l_trim2 l_trim1 l_trim0 l_band2 l_band1 l_band0
+ l_dac6 l_dac5 l_dac4 l_dac3 l_dac2 l_dac1 l_dac0] tutvane_logic_cosim
* The core's inputs are active low (each meets an inverter), and a second bridge keeps the
* true levels of lock and the DAC bits on nodes of their own for the output table.
ato_core [l_gate_en l_div_rst_n l_cal l_inj_en l_bias_en l_trim3 l_trim2 l_trim1 l_trim0 l_band2
+ l_band1 l_band0 l_dac6 l_dac5 l_dac4 l_dac3 l_dac2 l_dac1 l_dac0]
+ [gate_en_n div_rst_n_n cal_n inj_en_n bias_en_n trim3_n trim2_n trim1_n trim0_n band2_n
+ band1_n band0_n dac6_n dac5_n dac4_n dac3_n dac2_n dac1_n dac0_n] to_core
.model to_core dac_bridge(out_low={vdd} out_high=0 t_rise=50p t_fall=50p)
aobserve [l_locked l_dac6 l_dac5 l_dac4 l_dac3 l_dac2 l_dac1 l_dac0] [locked dac6 dac5 dac4 dac3 dac2 dac1 dac0] observe
* After its writes the register port is left on the status register, so rdata shows the state and lor.
astatus [l_rdata6 l_rdata3 l_rdata2 l_rdata1 l_rdata0] [lor state3 state2 state1 state0] observe
.model observe dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)

.option method=trap klu
.save v(clk_out) v(clk_ref) v(locked) v(dac0) v(dac1) v(dac2) v(dac3) v(dac4) v(dac5) v(dac6) i(vdda)
+ v(state0) v(state1) v(state2) v(state3) v(lor)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(xcore.ring) v(xcore.inj_en) v(xcore.sel) v(xcore.xrefbuf.ref)
.tran 5p {cycles*ref_period} 0 {tmax}

.control
stop when v(locked) > 0.9
run
let now = time[length(time) - 1]
let edge = ceil((now - 2e-9) / ref_period)
let step_at = 2e-9 + (edge + hold_cycles + 0.75) * ref_period
if now < cycles * ref_period - ref_period & step = 0
  * a held run with no step
  echo "hold_end_s = $&step_at"
  delete all
  stop when time > $&step_at
  resume
end
if now < cycles * ref_period - ref_period & step <> 0
  * Step in the reference's low phase, three quarters into a cycle, so the source never jumps
  let end_at = step_at + after_cycles * ref_period
  let delay = 2e-9 + step
  let high = ref_period / 2 - 100e-12
  delete all
  stop when time > $&step_at
  resume
  alter vref pulse = [ 0 $&vdd $&delay 100p 100p $&high $&ref_period ]
  echo "step_at_s = $&step_at"
  delete all
  stop when time > $&end_at
  resume
end
* the reference at the multiplexer, under a name that does not depend on refbuf's netlist
let ref_mux = v(xcore.xrefbuf.ref)
set wr_singlescale
set wr_vecnames
wrdata loop.dat v(clk_out) v(clk_ref) v(locked) v(dac0) v(dac1) v(dac2) v(dac3) v(dac4) v(dac5) v(dac6) i(vdda) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(xcore.ring) v(xcore.inj_en) v(xcore.sel) ref_mux v(state0) v(state1) v(state2) v(state3) v(lor)
quit
.endc
.end
