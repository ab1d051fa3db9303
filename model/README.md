# Real-number model

The model replaces the six analog blocks by their equations and runs them around the same logic as
the transistor loop (rtl/, unchanged). It is event driven: every ring edge, reference edge, window
edge, TDC conversion and clock-gate edge is computed in time order, so the ring's eight periods in
each reference cycle come out one by one, as they do on transistors. The line's frequency, the DAC
step, the TDC thresholds, trim step and offsets are measured by short block benches at the corner,
and the rest are timing constants taken from the block notes. `tutvane_analog.sv` holds the blocks,
and `tutvane_model_tb.sv` holds the cases and their assertions. Both build in Verilator, which the
benches use, and in Icarus. On one parameter set the two printed the same logic bench results, lock
times included.

## Equations

Every time is taken at the multiplexer output, where the injected reference edge and the ring's own
edge meet. The reference, clk_ref and the TDC inputs are placed relative to it.

| Block | What the model does |
|---|---|
| line | One inverting delay of half a ring period, h = 1/(2 f(band, code)), from mux_out to the line's output. A pulse on mux_out narrower than one stage, (h − 120 ps)/4, dies in the line and takes its first edge with it. With the bias off the line stops. |
| dac | f(band, code) is the measured band table. Far from the corner's supply and temperature, f is scaled by the measured ratio, f·(1 + x·(r − 1)), where x runs from 0 to 1 in the ramp case. The bias is ready 80 ns after bias_en. |
| refbuf | mux_out follows the reference while `pass` is set and the line's output otherwise. `pass` is the reference seen low when the window opens, with inj_en high, and it falls with the window. clk_ref follows the reference by 50 ps. |
| div8 | Counts the line's rising edges. The window opens 300 ps after the falling edge that follows the seventh and closes 350 ps after the eighth. clk_div rises on the fourth edge and falls on the eighth. While div_rst_n is low the count is held after the eighth edge and the window is held open, and the first clk_ref rise after release closes it 240 ps after the reference edge. |
| tdc | The start is the first line edge inside the window, latched until 250 ps after the reference falls. With cal high the start is the reference edge itself. Flop i reads 1 when stop minus start, taken at the TDC's ports, exceeds threshold i. The trim moves thresholds 4 to 7 by its step a code. q is ready 700 ps after the stop. |
| cgate | Two flops take gate_en on falling edges of mux_out, so the gate changes only while mux_out is low, and clk_out = mux_out AND open, 240 ps later. |

The TDC sees stop minus start at its ports. For a ring edge that is (stop − start) at the
multiplexer plus tdc_zero_ps, and in calibration it is cal_skew_ps, so the loop settles where the
ring's own edge leads the injected one by cal_skew_ps − tdc_zero_ps.

The logic's outputs reach the blocks 300 ps after the clock edge that moved them, which stands in
for the flop and the interface cell. A reset while locked turns the bias off, which stops the ring
with the clock gate's flops as they were. clk_out then holds its level, and its first pulse when the
ring restarts can be short (37.5 % of the period in the logic bench). The testbench judges output
pulses from lock entry on and counts these leftovers apart (`leftover_pulses`).

## Parameters and their benches

`sim/model.py` runs two short benches at the corner and writes the parameter file. Under sign-off
they take the corner's header and netlist, and outside it the header from sim/corner.py.

| Parameter | tt | Bench |
|---|---|---|
| line_mhz, band and code | band 5 at code 64: 852.3 MHz | benches/model_line.sp: code 64 in every band, then codes 0, 32, 96 and 127 in the bands nearest 600 and 800 MHz |
| line_ratio | 1.122 in band 5 (1.89 V, −40 °C) | the same deck at the opposite supply and temperature extreme, code 64 in the 800 MHz band and its neighbours |
| tdc_threshold_ps | 105.2 ps a tap | benches/model_tdc.sp: tap crossings against the flops' clock, with refbuf and the DAC at the lock code |
| trim_step_ps | 7.60 ps | the same deck, trim 0 against 15 |
| cal_skew_ps, tdc_zero_ps | 9.6 and −7.1 ps | the same deck: start and stop on one reference edge, and the two paths into mux_out |
| trim turn | code 9, so the search ends at 8 | the same deck: 16 calibration conversions, trim 0 to 15 |

A band measured at code 64 alone takes the shape of the nearest band measured at more codes, and
the two fitted bands' curves are polynomials of degree three through their five codes. The ratio at
the far extreme is taken at code 64 and applied to every code of the band, and bands outside the
three measured there take the nearest measured ratio. The tap crossings miss the flops' own
decision point by about 50 ps, so the thresholds are shifted until the model's calibration turns at
the same trim code as the transistors'.

The ring period moves by up to 2.6 % with the time step at ngspice's default reltol, against 0.15 % for
one DAC code, so model_line.sp runs at reltol 1e-4 (see doc/notes/model_line_accuracy.md).

The logic bench runs on `model/tutvane_tt.params`, which `make model_params` makes from the same
benches at tt. Its first line says so.

## Transfer

In lock the reference edge replaces the ring's eighth edge every cycle, so a phase error never
accumulates and the tracking loop acts on the eight-period error. The transfer we measure is from
the reference period to the ring's eight periods: in cycle k the ring's eight periods are the time
from the injected edge that starts the cycle to the ring's own eighth edge, x_k = r_k + e_k, where
r_k is the reference period and e_k the eight-period error. The reference period is modulated
sinusoidally, r_k = T + A·sin(2π f_m t_k), and x and r are each fitted with a sine, a cosine and a
constant at f_m over 256 cycles, after 48 cycles to settle. The gain is |X/R|.

The fine gear is bang-bang, so the gain depends on the amplitude. We measure it at A = 40 ps (small)
and A = 60 ps (large), in lock at 75 and 100 MHz, at f_m from 0.5 to 17 MHz. Below about one and a
half DAC steps the noiseless loop answers with its own two-code limit cycle, and at tt the peaking
read at 20 and 30 ps moved between 0 and 2 dB when the trim moved by one code, while at 40 and 60 ps
it stayed within 0.7 dB (model, on the tt block benches). bw_mhz is the first fall below −3 dB,
interpolated on a log frequency axis, and every value printed is judged. peaking_db is the largest
gain above 0 dB over all four sweeps.

## Cases

| Case | What runs | Assertions |
|---|---|---|
| preset | band, DAC code for 300 ps slow, and the trim the search would reach, with skip_cal | lock within 20 us of lock entry; prints lock_us |
| cold | reset, bias, band search, trim search, lock entry, lock | lock within 40 us, no cal_fail, the kept band reaches the target, the trim at the calibration's turn or one below, 64 locked cycles with the error within 60 ps |
| lor | the reference stops high or low at 16 phases of clk_div, then returns | clk_div keeps running, clk_out parked low 1 to 4 divided periods after the last reference edge, relock within 20 us |
| relock | cold start, then the reference 5 % slower | lock lost, then regained within 40 us |
| ramp | cold start, then supply and temperature ramped to the far extreme over 20 us | lock and gate held throughout, lock at the end |
| modulation | lock, then the reference period modulated | lock held |
| step | lock, then every later reference edge 300 ps late | lock held |
| logic | the logic bench: presets 1000 and 300 ps early and late with the divider at a random count (fixed seed) at lock entry, a band that can't reach the target, a trim that can't centre, loss of reference in the band search and in the trim search, cold start and loss of reference stopping high and low at 75 and 100 MHz, relock | as above, and cal_fail where calibration can't succeed |

Every case also checks that gate_en rises only with lock and that no clk_out pulse is narrower than
45 % of the period. A reference cut short inside the window is injected as it comes, and the
modulation drives the eight-period error well past the lock dither, so in the lor and modulation
cases only a runt (narrower than 10 % of the period) fails.

The loss-of-reference figure is the time from the last reference edge to the last falling edge of
clk_out, in divided periods measured while the reference is away.

## Results

Each row is one run of `python3 sim/model.py --corner C --out build/runs/model/C` (the same as
`make model CORNER=C`), model on the schematic blocks' benches at that corner, with the line's
tracking reference resistor. bw_mhz is given at 40 and 60 ps for 75 MHz, then for 100 MHz.

| Corner | lock_us 75, 100 MHz | bw_mhz | peaking_db | lor_periods, worst | fails | Failed assertions |
|---|---|---|---|---|---|---|
| tt | 0.667, 0.571 | 4.61, 3.54, 4.72, 3.10 | 0.55 | 3.67 | 0 | |
| ss_hot | 0.747, 0.571 | 3.82, 2.57, 4.44, 3.14 | 0.71 | 3.67 | 5 | output pulses of 42.8 to 43.9 % after a band hop in the ramp |
| ss_cold | 0.721, 0.831 | 4.59, 2.92, 1.66, 1.18 | 0.58 | 3.67 | 0 | |
| ff_cold | 0.601, 0.531 | 6.13, 4.54, 4.07, 2.77 | 0.96 | 3.67 | 2 | no relock after a loss of reference at 75 MHz; lock lost in the ramp |
| ff_hot | 0.694, 0.581 | 3.95, 2.72, 3.34, 2.28 | 0.19 | 3.67 | 1 | lock lost at a band hop in the ramp |

loop_bandwidth misses at ss_cold and 100 MHz, and model_checks at ss_hot, ff_cold and ff_hot. The
causes are in doc/notes/model_loop_gain.md and doc/notes/model_band_hop.md. Lock time, peaking and
loss of reference hold at every corner.

| Corner | DAC step at lock, 75 and 100 MHz (ps) | TDC tap (ps) | Trim step (ps) | Trim kept | Cold start, 75 and 100 MHz (us) |
|---|---|---|---|---|---|
| tt | 39.9, 26.8 | 105.2 | 7.60 | 8 | 9.48, 7.18 |
| ss_hot | 29.4, 26.5 | 147.0 | 9.77 | 11 | 9.51, 7.08 |
| ss_cold | 34.9, 10.0 | 145.3 | 8.37 | 5 | 9.59, 7.04 |
| ff_cold | 52.3, 23.7 | 76.6 | 5.62 | 4 | 9.75, 7.16 |
| ff_hot | 30.7, 19.4 | 77.6 | 5.46 | 10 | 9.83, 7.17 |

The block benches took 385 to 485 s of ngspice CPU a corner with seven other simulations running on
the machine (233 to 290 s with about five), and the model cases 1.2 to 1.6 s.

`make logic_bench` (model on model/tutvane_tt.params) prints fails = 0, x_outputs = 0 and
lor_periods = 3.67. On a copy with tests/faults/filter_sign.patch it prints fails = 18. On a copy
with tests/faults/dac_resistor_half.patch the model bench at tt prints bw_mhz = 3.12, 2.06, 2.01
and 1.35, because the band search then keeps band 4 for 100 MHz, where the lock code of 85 gives a
DAC step of 11.9 ps.

## Running

| Target | What it does |
|---|---|
| `make model CORNER=tt REF_MHZ="75 100"` | block benches, parameter file, every case, figures (build/runs/model/CORNER) |
| `make model_params` | block benches at tt into model/tutvane_tt.params |
| `make logic_bench` | the logic case on model/tutvane_tt.params and the logic's reset test; fails when a check fails |
| `make model_build` | the Verilated model, which sign-off uses |

The sign-off benches are `model` (`python3 sim/model.py`, every corner) and `logic`
(`python3 sim/model.py --logic-bench`, once, which also runs the logic's `make logic_reset`).

The loop bench imports two functions from sim/model.py. `measure_blocks(corner, folder, ref_mhz,
start_error_ps)` runs the block benches and returns the locked band, the lock code, the DAC step,
the code for a stated start error, the trim that the search reaches and the TDC figures.
`step_response(blocks, step_ps, cycles, folder)` returns the model's eight-period error in each
cycle after a reference phase step taken in lock.
