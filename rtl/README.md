# Loop logic

The logic runs on clk_ref, the buffered reference, at 75 to 100 MHz. It sequences the start-up, turns each TDC code into a DAC code, and watches for lock. This version holds the band and the TDC trim at their register values. Band search, offset trim and loss-of-reference detection are not in it yet, so `cal` stays low and `clk_div` has no load.

| File | Contents |
|---|---|
| tutvane_pkg.sv | register addresses, presets, sequencer states |
| tutvane_logic.sv | top level, reset synchroniser, sequencer, analog-side output flops |
| tutvane_filter.sv | TDC capture, ones count, PI filter, DAC register |
| tutvane_lock_detect.sv | lock and loss-of-lock counters |
| tutvane_registers.sv | register block |
| tutvane_cosim.sv | wrapper with one input and one output vector for d_cosim |

## Sequence

`rst_n` is asserted asynchronously and released through two flops on clk_ref. While the logic is in reset the bias, injection and output gate are off and the divider is held in reset.

| State | Code | Outputs | Exit |
|---|---|---|---|
| off | 0 | everything off, `div_rst_n` low | first edge after reset |
| bias | 1 | `bias_en` high, DAC at dac_preset | 16 cycles |
| calibrate | 2 | band and trim from their registers | 1 cycle |
| entry | 3 | `inj_en` high, integrator preloaded from dac_preset, `div_rst_n` low | 1 cycle |
| settle | 4 | filter frozen | 3 cycles |
| acquire | 5 | filter on the eight-tap error | 16 consecutive codes at count 4 or 5 |
| locked | 6 | `locked` and `gate_en` high, bang-bang filter on `q[4]` | 4 consecutive codes at count 0 or 8, or the integrator at a rail |

`div_rst_n` is a falling-edge flop, so it is asserted and released while the reference is low, and it stays low for exactly one reference cycle at lock entry. The settle step skips the filter updates that use codes from stops before the ring restarts on a reference edge, and the one of the restart edge itself, where the start is still held from the restart. The first update uses the code of the first stop that ends eight free ring periods after the restart. A loss of lock returns to acquisition with the integrator where it is. All analog-side outputs except `dac` and `div_rst_n` come from rising-edge flops fed by the next state.

## Filter

The TDC word `q[8:0]` is captured on the falling edge of clk_ref and the DAC register updates on the next rising edge. The latency is exactly two reference cycles: the code measured at stop k sets the DAC at rising edge k+1, and stop k+2 is the first to see its effect.

The count is the number of ones in `q[7:0]`, so a bubble moves it by one at most. A high count means the ring edge came early (ring fast), so the DAC code goes down. The integrator holds 7 integer and 4 fractional bits and saturates at 0 and 127.9375.

| Gear | Error | Integrator update |
|---|---|---|
| acquire | e = 2·count − 9 (odd, never zero) | integrator −= ki_acq · e / 16 |
| locked | s = +1 if `q[4]` else −1 | integrator −= ki_fine · s / 16 |

The DAC code is the integer part of (integrator − kp · error / 16), clamped to 0..127, where error is e or s for the active gear. At lock entry the integrator is loaded with dac_preset plus one half, so the first steps either way are equal.

The acquisition preset gives a loop gain of about 0.2 a cycle. With a tap of about 100 ps, one unit of e is about 50 ps, and a DAC step moves the eight-period error by about 16 ps, so ki_acq = 10 gives 10/16 · 16 ps / 50 ps = 0.2.

## Registers

Writes are sampled on the rising edge of clk_ref while `we` is high. `rdata` is combinational from `addr`. Unused bits and unmapped addresses read 0.

| Address | Name | Access | Bits | Preset | Function |
|---|---|---|---|---|---|
| 0 | control | rw | [0] hold, [1] restart, [2] gate_off | 0 | hold freezes the integrator and DAC. A 1 written to restart returns to the bias step, and the bit reads 0. gate_off keeps `gate_en` low. |
| 1 | band | rw | [2:0] | 3 | line band |
| 2 | dac_preset | rw | [6:0] | 64 | DAC code before lock entry and integrator preload |
| 3 | trim | rw | [3:0] | 6 | TDC centre-cell trim, typical-corner value |
| 4 | ki_acq | rw | [3:0] | 10 | acquisition integral gain, 1/16 LSB |
| 5 | ki_fine | rw | [3:0] | 4 | fine-lock integral gain, 1/16 LSB |
| 6 | kp | rw | [3:0] | 0 | proportional gain, 1/16 LSB |
| 7 | status | ro | [2:0] state, [3] locked, [4] `q[8]`, [5] rail | | last captured code and sequencer state |
| 8 | dac | ro | [6:0] | | DAC code |
| 9 | tdc | ro | [7:0] | | last captured `q[7:0]` |

## Co-simulation

`make cosim` runs ngspice's vlnggen script on the sources with Verilator and makes `build/cosim/tutvane_cosim.so`. vlnggen names the library after a `.v` source and names it `.so` when every source is `.sv`, so the make rule renames it. The same rule writes `build/cosim/tutvane_cosim.inc`, which holds the `.model` line with the absolute path of the library. d_cosim opens the library relative to ngspice's working directory (the run folder), and sim/run.py puts the project root on ngspice's sourcepath, so a deck reaches the model by including that file by its path from the root.

The wrapper has one input and one output vector because vlnggen reorders ports. d_cosim maps the first node in each list to the most significant bit, so the lists are written MSB first.

| Vector | Bits | Signal |
|---|---|---|
| in | [0] | rst_n |
| in | [1] | clk_ref |
| in | [2] | clk_div |
| in | [11:3] | q[8:0] |
| in | [12] | we |
| in | [16:13] | addr[3:0] |
| in | [24:17] | wdata[7:0] |
| out | [6:0] | dac[6:0] |
| out | [9:7] | band[2:0] |
| out | [13:10] | trim[3:0] |
| out | [14] | bias_en |
| out | [15] | inj_en |
| out | [16] | cal |
| out | [17] | div_rst_n |
| out | [18] | gate_en |
| out | [19] | locked |
| out | [27:20] | rdata[7:0] |

A deck instantiates it like this, with digital nodes on both sides of adc_bridge and dac_bridge models whose delays are set to a few picoseconds (the XSPICE default is 1 ns):

```
.include "build/cosim/tutvane_cosim.inc"
Alogic [wd7 wd6 wd5 wd4 wd3 wd2 wd1 wd0 ad3 ad2 ad1 ad0 we
+ q8_d q7_d q6_d q5_d q4_d q3_d q2_d q1_d q0_d clk_div_d clk_ref_d rst_n_d]
+ [rd7 rd6 rd5 rd4 rd3 rd2 rd1 rd0 locked_d gate_en_d div_rst_n_d cal_d inj_en_d bias_en_d
+ trim3_d trim2_d trim1_d trim0_d band2_d band1_d band0_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d]
+ tutvane_logic_cosim
```

The model's output delay is 10 ps. Verilator is two-state, so an unknown input bit keeps its previous value.

## Checks

| Target | What it does |
|---|---|
| `make lint` | `verilator --lint-only -Wall` and an Icarus compile of every source |
| `make logic_smoke` | Icarus testbench tests/logic/tutvane_logic_tb.sv, non-zero exit on any failure |
| `make cosim_smoke` | benches/cosim_smoke.sp at one corner in build/runs/logic/ |

The testbench checks that no output is unknown in reset, the presets, the bias length, the one-cycle divider restart on falling edges, the sign of both gears, the two-cycle latency, saturation at both rails, lock after exactly 16 codes, loss of lock after 4 full-scale codes and at a rail, and the restart strobe. Two lint waivers are in the code: `clk_div` has no load in this version, and `wdata[7]` is not stored because no register is eight bits wide.

The smoke deck drives clk_ref at 100 MHz and a TDC code of 8 for eight cycles, then 1 for eight cycles, then 5. It prints the DAC code at every rising edge and these figures (cosim_smoke, tt, logic in d_cosim with one sky130_fd_sc_hd__buf_2 on `div_rst_n`):

| Figure | Value |
|---|---|
| latency_cycles | 2 |
| dac_moves_down | 1 |
| dac_moves_up | 1 |
| dac_step_lsb | 4.375 |
| lock_codes | 16 |
| dac_changes_off_edge | 0 |
| div_rst_low_ns | 9.97 |
