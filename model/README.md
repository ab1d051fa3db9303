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
pulses from lock entry on and counts these leftovers apart (`leftover_pulses`). The logic can't
park the output in reset while reset also turns the DAC off (doc/notes/model_reset_output.md).

## Parameters and their benches

`sim/model.py` runs two short benches at the corner and writes the parameter file. Under sign-off
they take the corner's header and netlist, and outside it the header from sim/corner.py.

| Parameter | tt | Bench |
|---|---|---|
| line_mhz, band and code | band 4 at code 64: 796.7 MHz | benches/model_line.sp: code 64 in every band, then codes 0, 32, 96 and 127 in the bands nearest 600 and 800 MHz and in any other band the search keeps |
| line_ratio | 1.127 in band 4 (1.89 V, −40 °C) | the same deck at the opposite supply and temperature extreme, code 64 in the 800 MHz band and its neighbours |
| tdc_threshold_ps | 102.7 ps a tap | benches/model_tdc.sp: tap crossings against the flops' clock, with refbuf and the DAC at the lock code |
| trim_step_ps | 6.75 ps | the same deck, trim 0 against 15 |
| cal_skew_ps, tdc_zero_ps | −2.1 and 5.1 ps | the same deck: start and stop on one reference edge, and the two paths into mux_out |
| trim turn | code 6, so the search ends at 5 | the same deck: 16 calibration conversions at a 2.5 ns reference period, trim 0 to 15 |

A band measured at code 64 alone takes the shape of the nearest band measured at more codes, and
a fitted band's curve is a polynomial of degree three through its five codes. The ratio at
the far extreme is taken at code 64 and applied to every code of the band, and bands outside the
three measured there take the nearest measured ratio. The tap crossings miss the flops' own
decision point by about 50 ps, so the thresholds are shifted until the model's calibration turns at
the same trim code as the transistors'.

The ring period moves by up to 2.6 % with the time step at ngspice's default reltol, against 0.15 %
for one DAC code, so model_line.sp runs at reltol 1e-4. It measures the ring's second and third
periods, which run about 0.28 % faster than the settled ring, so the lock codes carry an offset of
close to two codes (doc/notes/model_line_accuracy.md).

The line deck takes a list of jobs, each a band, a code and the frequency we expect there, and the
span is 4.5 expected periods. Expectations are kept below what every corner gave, because one more
than about 10 % too high cuts the span short and the measurement then fails with an error. The loop
bench's measure_blocks surveys only what the band search visits for its one reference, in steps:
bands 2, 4 and 6, then the odd band the search takes next, then the two candidates if one is still
missing. It fits the candidate nearest the target, and the other one too when the search keeps it,
estimates the other bands at code 64 from their neighbours, and leaves line_ratio at 1, since its
step case never leaves the kept band. The parameter file names the estimated bands.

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
| preset | band, DAC code for 300 ps slow, and the trim the search would reach, with skip_cal and gain_count, so that the logic counts the band's slope and sets the gains as a cold start would (+gain_count=0 runs on the presets) | lock within 20 us of lock entry; prints lock_us and the gains |
| cold | reset, bias, band search, trim search, lock entry, lock | lock within 40 us, no cal_fail, the kept band reaches the target, the trim at the calibration's turn or one below, 64 locked cycles with the error within 60 ps |
| lor | the reference stops high or low at 16 phases of clk_div, then returns | clk_div keeps running, clk_out parked low 1 to 4 divided periods after the last reference edge, relock within 20 us |
| relock | cold start, then the reference 5 % slower | lock lost, then regained within 40 us |
| ramp | cold start, then supply and temperature ramped to the far extreme over 20 us | lock and gate held throughout, lock at the end; prints a line for each band hop |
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

Each row is one run of `python3 sim/model.py --corner C --out build/runs/cpu/model_C` (the same as
`make model CORNER=C` with another run folder; at tt the folder is build/runs/cpu/modelB2_tt), model
on the schematic blocks' benches at that corner, with the lock entry of three acquisition steps a
frame, the 8-code lock run and the 12-cycle bias step (rtl/README.md). bw_mhz is given at 40 and
60 ps for 75 MHz, then for 100 MHz. The runs shared the machine with four to six other simulations.

| Corner | lock_us 75, 100 MHz | bw_mhz | peaking_db | lor_periods, worst | fails | spice_cpu_s |
|---|---|---|---|---|---|---|
| tt | 0.561, 0.441 | 6.08, 4.11, 5.27, 3.56 | 0.75 | 3.67 | 0 | 184.3 |
| ss_hot | 0.547, 0.411 | 7.27, 4.10, 6.92, 4.06 | 0.51 | 3.68 | 0 | 232.7 |
| ss_cold | 0.601, 0.431 | 5.38, 3.62, 5.88, 4.08 | 0.74 | 3.68 | 0 | 203.1 |
| ff_cold | 0.534, 0.511 | 3.27, 2.89, 5.26, 3.44 | 0.70 | 3.67 | 0 | 223.8 |
| ff_hot | 0.627, 0.491 | 4.57, 3.34, 5.22, 3.71 | 0.22 | 3.68 | 0 | 203.8 |

Lock from the preset now takes 0.41 to 0.63 us, against 0.55 to 1.07 us with the lock entry of one
acquisition step a frame. The bandwidth at 40 and 60 ps depends on the state in which lock leaves
the fine gear's integrator, so it moves when the lock path does (doc/notes/logic_fine_fraction.md).
At ff_cold and 75 MHz it reads 3.27 and 2.89 MHz here against 5.18 and 3.51 MHz before. On the
logic before this change the same parameters gave 2.0 to 6.1 MHz at 40 ps with the trim one code
either side of the searched one (run folders build/runs/cpu/exp/bw_ff_cold_t1 and _t3, model), so
the 2 MHz bound is closest at ff_cold with either logic.

Every row of the model holds at every corner. Before the DAC change the ramp's end check failed at
ff_cold, because its second band hop (band 3 to 4) came 1.2 us before the ramp ended and the phase walk
was still under way (1004.9 ps, doc/notes/model_band_hop.md). With the new DAC that run passes, but a
hop still runs the ring free and misses the jitter budget while it lasts. The gains come from the kept
band's counted slope (doc/notes/model_loop_gain.md).

The table below is from the runs before the DAC change (`make model CORNER=C`, run folder
build/runs/model/C).

| Corner | DAC step at lock, 75 and 100 MHz (ps) | TDC tap (ps) | Trim step (ps) | Trim kept | Cold start, 75 and 100 MHz (us) | Hops in the ramp |
|---|---|---|---|---|---|---|
| tt | 27.3, 17.6 | 102.7 | 6.75 | 5 | 14.09, 10.48 | 0 |
| ss_hot | 17.9, 22.7 | 147.4 | 9.92 | 9 | 14.01, 10.53 | 2 |
| ss_cold | 21.6, 12.9 | 148.1 | 8.75 | 3 | 14.07, 10.47 | 0 |
| ff_cold | 53.6, 28.9 | 77.9 | 5.79 | 4 | 14.52, 10.68 | 2 |
| ff_hot | 31.3, 25.8 | 78.5 | 5.89 | 9 | 14.48, 10.57 | 0 |

Before the DAC change, the small-amplitude bandwidth was the most sensitive figure. At ff_cold and 75 MHz it read 5.91 MHz
before the benches were shortened and 6.47 MHz after, while the line table moved by at most 0.04 %
and the TDC figures by 0.01 ps. At ss_hot and 100 MHz the search keeps band 7, while band 6 is
nearer 800 MHz at code 64. Band 7 used to take band 6's shape and is now fitted on its own five
codes, which puts its lock code at 18.1 rather than 23.5 and the bandwidth at 40 ps at 8.24 MHz
rather than 5.59 MHz. With the new DAC and the present logic the largest is 7.27 MHz (ss_hot, 75 MHz, 40 ps).

`make logic_bench` (model on model/tutvane_tt.params) prints fails = 0, x_outputs = 0 and
lor_periods = 3.67. A preset 1000 ps early lies beyond band 4's reach at tt, so the logic bench
takes the neighbouring band that holds both the target and the preset. On a copy with
tests/faults/filter_sign.patch it prints fails = 18.

With the new DAC a poly-only slip of the reference resistor is calibrated out at every corner, so
tests/faults/dac_resistor_half.patch now draws the whole reference resistance at half its value. On a
copy with it the model bench at tt fails loop_bandwidth (bw_mhz 0, 0, 0.58 and 0.50, no lock at
75 MHz, fails = 6, doc/notes/model_fault.md).

## Cost

ngspice CPU of the block benches, with two of these runs at a time and other simulations on the
machine (spice_cpu_s of the runs above, and measure_blocks at 100 MHz with its run folder under
build/runs/model/exp/blocks_C):

| Corner | Model bench (s) | measure_blocks (s) |
|---|---|---|
| tt | 179.8 | 96.1 |
| ss_hot | 200.0 | 128.4 |
| ss_cold | 159.5 | 89.1 |
| ff_cold | 183.2 | 97.9 |
| ff_hot | 158.4 | 69.4 |

The model cases add 1.4 to 1.5 s. Run side by side at tt, measure_blocks took 85.0 s against 136.5 s
for the version that surveyed every band, fitted the nearest band, ran the far supply and
temperature and took the TDC's calibration at a 5 ns period (run folders blocks_tt2 and
blocks_old_tt2 under build/runs/model/exp). Both kept band 4 with its lock code at 66.3 and 66.4, a
DAC step of 17.56 and 17.55 ps, trim 5, ki_fine 14 and a mantissa of 7. The TDC's calibration at 2.5
ns turned at the same trim code as at 5 ns at tt, ss_cold and ff_hot, with cal_skew_ps within 0.05
ps, and took 37 to 40 s of CPU against 53 to 65 s.

## Running

| Target | What it does |
|---|---|
| `make model CORNER=tt MODEL_REF_MHZ="75 100"` | block benches, parameter file, every case, figures (build/runs/model/CORNER) |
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
