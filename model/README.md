# Real-number model

The model replaces the six analog blocks by their equations and runs them around the same logic as
the transistor loop (rtl/, unchanged). It is event driven: every ring edge, reference edge, window
edge, TDC conversion and clock-gate edge is computed in time order, so the ring's eight periods in
each reference cycle come out one by one, as they do on transistors. The line's frequency, the DAC
step, the TDC thresholds, trim step and offsets are measured by short block benches at the corner,
and the rest are timing constants taken from the block notes. `tutvane_analog.sv` holds the blocks,
and `tutvane_model_tb.sv` holds the cases and their assertions. Both build in Verilator (the benches
use it) and in Icarus, and the two gave the same logic bench output, cycle for cycle, with the same
parameters.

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
| line_mhz, band and code | band 5 at code 64: 825.7 MHz | benches/model_line.sp: code 64 in every band, then codes 0, 32, 96 and 127 in the bands nearest 600 and 800 MHz |
| line_ratio | 0.933 in band 5 (1.89 V, −40 °C) | the same deck at the opposite supply and temperature extreme, code 64 in the 800 MHz band and its neighbours |
| tdc_threshold_ps | 105.5 ps a tap | benches/model_tdc.sp: tap crossings against the flops' clock, with refbuf and the DAC at the lock code |
| trim_step_ps | 7.51 ps | the same deck, trim 0 against 15 |
| cal_skew_ps, tdc_zero_ps | 9.6 and −2.0 ps | the same deck: start and stop on one reference edge, and the two paths into mux_out |
| trim turn | code 9, so the search ends at 8 | the same deck: 16 calibration conversions, trim 0 to 15 |

A band measured at code 64 alone takes the shape of the nearest band measured at more codes, and
the two fitted bands' curves are polynomials of degree three through their five codes. The ratio at
the far extreme is taken at code 64 and applied to every code of the band, and bands outside the
three measured there take the nearest measured ratio. The tap crossings
miss the flops' own decision point by about 50 ps, so the thresholds are shifted until the model's
calibration turns at the same trim code as the transistors'.

The ring period moves by up to 2 % with the time step at ngspice's default reltol, against 0.15 % for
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
it stayed within 0.7 dB (build/runs/model/tt, model). bw_mhz is the first fall below −3 dB, interpolated on a log frequency axis, and every value
printed is judged. peaking_db is the largest gain above 0 dB over all four sweeps.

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

`make model CORNER=tt` (python3 sim/model.py --corner tt, run folder build/runs/model/tt2, model on the
block benches at tt) gave these figures.

| Figure | 75 MHz | 100 MHz | Limit |
|---|---|---|---|
| lock_us, preset band, 300 ps slow | 0.667 | 0.551 | 2 |
| bw_mhz at 40 ps | 4.59 | 4.34 | 2 to 10 |
| bw_mhz at 60 ps | 2.98 | 2.85 | 2 to 10 |
| peaking_db, worst of four | 0.10 | | 1.5 |
| cold start to lock, us | 9.29 | 7.06 | |
| band and trim kept | 3 and 8 | 5 and 8 | |
| lor_periods, stop low and high | 3.23, 3.65 | 3.27, 3.67 | 1 to 4 |
| relock after a 5 % step, us | | 6.65 | |
| DAC step at lock, ps of eight-period error | 35.4 | 24.3 | |
| acquisition gain at the preset scale | 0.420 | 0.288 | 0.13 to 0.29 |
| fails | 0 | | 0 |

The block benches took 235 s of ngspice CPU on a loaded machine and the model 1.1 s.

## Running

| Target | What it does |
|---|---|
| `make model CORNER=tt REF_MHZ="75 100"` | block benches, parameter file, every case, figures (build/runs/model/CORNER) |
| `make model_params` | block benches at tt into model/tutvane_tt.params |
| `make logic_bench` | the logic case on model/tutvane_tt.params; fails when a check fails |
| `make model_build` | the Verilated model, which sign-off uses |

The sign-off benches are `model` (`python3 sim/model.py`, every corner) and `logic`
(`python3 sim/model.py --logic-bench`, once, which also runs the logic's `make logic_reset`).

The loop bench imports two functions from sim/model.py. `measure_blocks(corner, folder, ref_mhz,
start_error_ps)` runs the block benches and returns the locked band, the lock code, the DAC step,
the code for a stated start error, the trim that the search reaches and the TDC figures.
`step_response(blocks, step_ps, cycles, folder)` returns the model's eight-period error in each
cycle after a reference phase step taken in lock.
