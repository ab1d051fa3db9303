# TDC offset and linearity benches

## Offset over mismatch

benches/tdc_offset.sp holds the TDC alone with its taps biased by a diode pair at the corner's lock
current, start and stop through 50 ohm and buf_4, and trim bits through inv_1 as in the core. One run
is one mismatch sample, and every conversion in it is a short transient after alterparam and reset,
which keep the run's mismatch. A stop alone first clears every flop, then the start comes at 2.5 ns
and the stop a set skew later. The flops are read 5 ns after the stop, as the logic reads them.

The run makes four searches:

| Search | Trim code | Conversions | Result |
|---|---|---|---|
| q4 before trim | 8 | 7, bisection over ±256 ps | threshold_raw_ps, to 4 ps |
| trim search | 8, then MSB first | 4, one at zero skew a bit | trim_code |
| q4 after trim | the code found | 5, bisection over ±32 ps | threshold_trim_ps, to 2 ps |
| q5 after trim | the code found | 6, bisection over 40 to 296 ps above q4 | tap_ps, to 4 ps |

A threshold is the start-to-stop time at the ports (positive: the stop later) at which the flop
turns to one, so zero error is a skew of zero. sim/tdc.py reads the conversion lines, replays the
trim search, takes each threshold between the largest skew reading zero and the smallest reading one
among the conversions at that code, and prints offset_raw_ps and offset_trim_ps as absolute values,
with trim_code, tap_ps (cell 6 and the q4 to q5 flop difference) and trim_bracket_ps. A reading
more than 3 ps on the wrong side of a threshold, a flop that never turns, or a garbled line fails the
run. `make tdc CORNER=c` runs the 20 samples of the sign-off row at one corner.

The lock currents come from `make tdc_lock_current CORNER=c`, the DAC's replica at the 100 MHz lock
code of sim/model.py: 40.5, 21.8, 24.0, 50.2 and 41.3 µA at tt, ss_hot, ss_cold, ff_cold and ff_hot.

### Tolerances

The flops decide within a few picoseconds, and the simulator's tolerances moved the q4 threshold far
more than that. At tt on the nominal schematic, with the clearing stop first:

| Options | q4 threshold at code 8 (ps) | CPU for 8 conversions (s) |
|---|---|---|
| trap, 1 ps steps, trtol=1, reltol=1e-4 (reference) | 12.53 | 234 |
| trap, trtol=1, reltol=1e-4 (kept) | 12.47 | 31 |
| trap, trtol=1, reltol=3e-4 | 11.61 | 24 |
| trap, reltol=1e-4 | 9.39 | 17 |
| trap, trtol=1 | 5.6 | 14 |

The CPU figures are from a machine running about seven simulations at once. Before the clearing stop
was added the result also depended on what the flop had read before, which the keeper carried into
the next decision (doc/notes/tdc_flop_keeper.md).

## Offset results and attempts

`signoff sim signoff/tutvane.toml tdc --corner c --samples 20` (schematic, 20 fixed seeds a corner).
The limit is 20 ps after trim for every sample.

Attempt 1, the stop load of doc/notes/tdc_stop_load.md with the keeper on qb (run folder
build/runs/tdcbench/so_tdc, an earlier form of the bench with a ±128 ps raw search): the largest
trimmed offsets were 57.1 ps at tt, 29.0 ps at ss_cold and 23.0 ps at ff_hot, and eight runs gave
no figure. The raw threshold's sigma was 18 to 36 ps. The keeper carried each flop's last reading
into its next decision, which the next attempt removed.

Attempt 2, the keeper on an inverter of y and the gate capacitor at L=0.25 (run folder
build/runs/tdcbench/so_tdc2):

| Corner | Raw threshold, mean and sigma (ps) | Largest raw (ps) | Largest trimmed (ps) | Samples over 20 ps | Trim codes | Codes 0 or 15 | tap_ps mean | CPU a sample (s) |
|---|---|---|---|---|---|---|---|---|
| tt | −1.8, 24.7 | 50.2 | 9.1 | 0 | 0 to 15 | 2 | 118.0 | 44.5 |
| ss_hot | −6.7, 43.3 | 93.9 | 23.0 | 1 | 0 to 15 | 2 | 176.4 | 46.4 |
| ss_cold | 46.0, 34.7 | 113.8 | 114.0 | 1 | 0 to 9 | 5 | 163.2 | 53.6 |
| ff_cold | −4.4, 16.5 | 37.9 | 5.1 | 0 | 1 to 15 | 1 | 91.0 | 62.0 |
| ff_hot | −30.5, 17.5 | 58.0 | 19.0 | 0, and sample 8 without a figure | 6 to 15 | 7 | 112.3 | 47.1 |

In ff_hot sample 8 the search ended at code 15 and q4 read one at every skew down to −32 ps, so its
trimmed offset is beyond 32 ps. The CPU figures are from a machine running seven to eight
simulations at once. The table is from the netlist that is committed (XCclk at L=0.25); a shorter
gate capacitor (L=0.15) moves every nominal code down by about one on the schematic
(doc/notes/tdc_stop_load.md).

The row is met at tt and ff_cold and missed at ss_hot, ss_cold and ff_hot. A sample passes
whenever its search stays off the rails, because the residual is then within one trim step. It
fails when its raw threshold lies beyond the trim range, which spans about ±55 ps at tt, while the
raw sigma is 17 to 43 ps and the nominal threshold moves by 76 ps between ss_cold and ff_hot. Single
transients on six tt samples of attempt 1 split the raw sigma between the start line to tap 4 (about 10 ps),
the replica (about 8 ps), the clock buffer (about 10 ps) and the flop itself (about 12 ps). The
minimum switches of the cells and the new clock inverter sense slow starved edges, so their
threshold mismatch turns into delay. Wider switches in the cells and the clock inverter, larger
flop input devices, or a trim range of about ±120 ps with a step small enough at ss_hot are what
remain to be tried.

## Linearity

benches/tdc_linearity.sp uses the same circuit at trim code 8 with the taps at the corner's lock
current. A sweep from −800 to +700 ps in 100 ps steps brackets each flop's threshold, and five
halvings place every threshold to 3 ps. sim/tdc.py takes the step as the end-point slope over the
eight thresholds, DNL for the seven inner codes and INL against the same line, and prints step_ps,
dnl_lsb and inl_lsb (largest absolute values). Code 4 is about 1.4 taps wide by design, because the
centre cell carries the trim load, so its DNL is near +0.3 LSB at every corner.

`signoff sim signoff/tutvane.toml tdclin --corner c` (schematic, nominal devices, run folders
build/runs/tdcbench/so_tdclin_c):

| Corner | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| step_ps | 108.0 | 155.8 | 165.6 | 82.1 | 84.4 |
| dnl_lsb (all at code 4 but ff_hot) | 0.27 | 0.27 | 0.42 | 0.29 | 0.25 |
| inl_lsb | 0.26 | 0.26 | 0.26 | 0.29 | 0.25 |
| ngspice CPU (s) | 117 | 108 | 148 | 137 | 129 |

The CPU figures are from a machine running seven to eight simulations at once.
