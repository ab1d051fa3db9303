Tutvane logic in d_cosim: DAC sign and latency against a driven TDC code
.include "header.spice"
.include "design.spice"
* made by make cosim, found through ngspice's sourcepath
.include "build/cosim/tutvane_cosim.inc"

.option method=trap

* Supply and reference
Vdd vdd 0 {vdd}
Vref ref_source 0 PULSE(0 {vdd} 5n 50p 50p 4.95n 10n)
Rref ref_source clk_ref 50
Cref clk_ref 0 5f
Vrst rst_n 0 PWL(0 0 32n 0 32.05n {vdd})
Vlow low 0 0

* Register write in the bias step: control = 0x18 (skip_cal, skip_entry), taken at edge 6 (65 ns)
Vwe we 0 PWL(0 0 61n 0 61.05n {vdd} 70n {vdd} 70.05n 0)
Vskip skip 0 PWL(0 0 61n 0 61.05n {vdd} 70n {vdd} 70.05n 0)

* TDC code
* Each change comes 1 ns after a reference rising edge (edge k at 5 ns + k * 10 ns), as the
* TDC outputs do after their stop edge. Count 1 until stop 25, count 7 from stop 25 (ring fast,
* short of full scale so acquisition does not restart), count 1 from stop 33 (ring slow), then
* two codes of 5 and two of 4 in turn from stop 41, so that the fine gear, which decides on every
* second edge, sees both signs.
Vq0 q0 0 {vdd}
Vq8 q8 0 {vdd}
Vfast qfast 0 PWL(0 0 256n 0 256.05n {vdd} 336n {vdd} 336.05n 0)
Vcentre qcentre 0 PWL(0 0 256n 0 256.05n {vdd} 336n {vdd} 336.05n 0 416n 0 416.05n {vdd})
Bfour qfour 0 V = time < 416.05n ? v(qcentre) : (floor((time - 416.05n) / 20n) - 2 * floor((time - 416.05n) / 40n) < 0.5 ? {vdd} : 0)

* Into the digital domain
.model bridge_in adc_bridge in_low={0.45 * vdd} in_high={0.55 * vdd} rise_delay=1p fall_delay=1p
Aref [clk_ref rst_n low we skip] [clk_ref_d rst_n_d low_d we_d skip_d] bridge_in
Aq [q8 low qfast qfast qfour qcentre qcentre qcentre q0] [q8_d q7_d q6_d q5_d q4_d q3_d q2_d q1_d q0_d] bridge_in

* Logic, vectors written MSB first: in = {wdata, addr, we, q, clk_div, clk_ref, rst_n}
Alogic [low_d low_d low_d skip_d skip_d low_d low_d low_d
+ low_d low_d low_d low_d we_d
+ q8_d q7_d q6_d q5_d q4_d q3_d q2_d q1_d q0_d
+ low_d clk_ref_d rst_n_d]
+ [rd7 rd6 rd5 rd4 rd3 rd2 rd1 rd0
+ locked_d gate_en_d div_rst_n_d cal_d inj_en_d bias_en_d
+ trim3_d trim2_d trim1_d trim0_d band2_d band1_d band0_d
+ d6_d d5_d d4_d d3_d d2_d d1_d d0_d] tutvane_logic_cosim

* Back to analog
.model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=50p t_fall=50p
Adac [d6_d d5_d d4_d d3_d d2_d d1_d d0_d] [d6 d5 d4 d3 d2 d1 d0] bridge_out
Actl [locked_d gate_en_d div_rst_n_d inj_en_d bias_en_d] [locked gate_en div_rst_logic inj_en bias_en] bridge_out

* div_rst_n through the same standard cell that drives div8, loaded like its input
Xdivbuf div_rst_logic vss vss vdd vdd div_rst_n sky130_fd_sc_hd__buf_2
Vss vss 0 0
Cdivrst div_rst_n 0 5f

.control
tran 100p 1020n 0 10p
let half = 0.5 * v(vdd)[0]
meas tran div_rst_fall when v(div_rst_n)=half fall=1 td=100n
meas tran div_rst_rise when v(div_rst_n)=half rise=1 td=100n
let div_rst_low_ns = (div_rst_rise - div_rst_fall) / 1n
echo div_rst_low_ns = $&div_rst_low_ns
linearize v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(locked) v(vdd)
let high = 0.5 * v(vdd)[0]
let code = (v(d0) gt high) + 2 * (v(d1) gt high) + 4 * (v(d2) gt high) + 8 * (v(d3) gt high)
+ + 16 * (v(d4) gt high) + 32 * (v(d5) gt high) + 64 * (v(d6) gt high)
let lock = v(locked) gt high

* DAC code 2 ns after each rising edge. The code moves on the rising edge, and a fine decision on
* the falling edge before it, so it must hold from 2 ns to 4.5 ns after either edge.
let edges = 100
let dac = vector(edges + 1)
let locked_at = vector(edges + 1)
let off_edge_changes = 0
let k = 0
while k <= edges
  let index = (5n + k * 10n + 2n) / 100p
  let dac[k] = code[index]
  let locked_at[k] = lock[index]
  if code[index + 25] ne code[index]
    let off_edge_changes = off_edge_changes + 1
  end
  if code[index + 75] ne code[index + 50]
    let off_edge_changes = off_edge_changes + 1
  end
  let value = dac[k]
  let flag = locked_at[k]
  echo edge $&k dac $&value locked $&flag
  let k = k + 1
end

* Figures
* Stop 33 is the first to carry count 1. Its code reaches the DAC at rising edge 34, the ring
* runs on it during cycle 34, and stop 35 sees it, so the latency is the rise edge minus 33, plus 1.
* Lock comes after the acquisition run of 16 codes and the fine gear's 16 settled cycles.
let first_rise = 0
let k = 34
while k <= 41
  if first_rise = 0
    if dac[k] gt dac[k - 1]
      let first_rise = k
    end
  end
  let k = k + 1
end
let latency_cycles = first_rise - 33 + 1
let dac_moves_down = dac[33] lt dac[25]
let dac_moves_up = dac[41] gt dac[33]
let dac_step_lsb = (dac[25] - dac[33]) / 8
let lock_edge = 0
let k = 42
while k <= edges
  if lock_edge = 0
    if locked_at[k] gt 0
      let lock_edge = k
    end
  end
  let k = k + 1
end
let lock_codes = lock_edge - 41
echo latency_cycles = $&latency_cycles
echo dac_moves_down = $&dac_moves_down
echo dac_moves_up = $&dac_moves_up
echo dac_step_lsb = $&dac_step_lsb
echo lock_codes = $&lock_codes
echo dac_changes_off_edge = $&off_edge_changes
.endc

.end
