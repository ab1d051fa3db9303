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
