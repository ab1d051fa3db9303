# TDC trim search ends on a rail under mismatch

The logic's trim search declares cal_fail when it ends on code 0 or 15, and the sequencer then keeps
the output gate shut. Under mismatch the search ended on a rail at some corners, because the nominal
code sat three codes from the low rail at the slow corners and the raw threshold's spread was larger
than what was left there.

## The bench

The offset bench used to drive the TDC's ports through buf_4 and bias its taps from a fixed current.
It now takes the core's calibration path (benches/tdc_offset.sp with benches/tdc_offset_core.spice).
Two refbufs in calibration, each from its own reference source through 50 ohm with 100 ps edges, give
the start through the multiplexer replica and start latch of one and the stop through the stop copy
of the other. Every skew is taken between their two ref nodes, which the core shares, so zero skew
is the core's own calibration conversion. The DAC at the corner's 100 MHz lock code biases the taps
through its replica. The logic's search is replayed at zero skew, so its code is the one that the
core's search reaches with these devices. sim/tdc.py prints trim_rail = 1 for a search that ends on
code 0 or 15 and then prints no offset_trim_ps, since such a part fails calibration and has no
trimmed offset. The drawn block's own configuration still runs the TDC alone
(benches/tdc_offset_alone.spice, `sim/tdc.py offset --alone`).

A sample costs 25 to 80 CPU-s on a loaded machine against 10 to 20 s for the TDC alone, because the
deck holds about twice the devices and the conversions take more time points.

## The fault on the committed TDC

`signoff sim signoff/tutvane.toml tdc --corner C --samples 20` (the drawn TDC's extraction, refbuf and
DAC schematics, run folders build/runs/tdcnew/base/C):

| Corner | Trim codes | Searches on a rail | Raw threshold sigma (ps) | Largest offset after trim (ps) |
|---|---|---|---|---|
| tt | 2 to 9 | 0 | 12.3 | 7.91 |
| ss_hot | 0 to 5 | 1 (sample 12, code 0) | 18.9 | 13.45 |
| ss_cold | 1 to 6 | 0 | 18.2 | 13.04 |
| ff_cold | 4 to 10 | 0 | 9.9 | 7.80 |
| ff_hot | 5 to 12 | 0 | 10.1 | 9.62 |

Nominal devices (`python3 sim/tdc.py offset --corner C`, build/runs/tdcnew/nom/C) put the raw
threshold at code 8 at +8.2, +42.9, +54.2, −7.2 and −21.1 ps at tt, ss_hot, ss_cold, ff_cold and
ff_hot, and the search at codes 5, 3, 3, 8 and 10. With a trim step of 7.2, 11.0, 11.2, 6.2 and
6.6 ps (centre cell delay from code 0 to 15 over 15, build/explore/me/base/paths_C), the threshold
lies 24 ps from the low rail at ss_cold, against 3 sigma of 55 ps.

The centre cell's delay is not monotonic in the code. The carry from 7 to 8 lowers it by 4.1 ps at
ss_cold and by 10 ps at ff_hot (build/explore/me/p16_C), because the bits are weighted by length at
one width and each device adds its own overlap, so the three lower bits together load the tap more
than the MSB.

## Fix

The threshold at code 8 moved with the corner because the stop path's clock inverter carried a share
of the stop delay that followed the taps less than the start line did. We centred it with the
clock inverter's starve pair, widened the trim range, and widened the flop input pair.

| Change | Before | After |
|---|---|---|
| Clock inverter's starve pair XK5 | 8 I_t | 5 I_t |
| Trim bits | W 0.84, L 0.3, 0.6, 1.2, 2.4 | L 0.36, W 0.84, 1.68, 3.36, 2 x 3.36 |
| Flop input pair XA3, XA1, and the replica loads | 0.42, 0.42 | 1.26, 0.84 |

Attempt 1 searched the clock inverter's units at the old trim, nominal devices, on the core's path
(`build/explore/me/var.py`, run folders build/explore/me/NAME). The raw threshold at code 8, ps:

| Variant | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| committed (8 units) | +8.2 | +42.9 | +54.2 | −7.2 | −21.1 |
| 6 units | −14.4 | +14.1 | +19.3 | −25.2 | −34.6 |
| 5 units | −29.6 | −11.5 | −14.4 | −37.1 | −45.7 |
| 4 units | −51.9 | −60.4 | −66.4 | −56.9 | −72.1 |
| 4 units, trim lengths x1.5 | −13.5 | +13.0 | +20.4 | −31.4 | −41.1 |
| 5 units, trim lengths x1.3 | −1.3 | +30.2 | +37.0 | −21.9 | −31.2 |
| 5 units, trim lengths x1.5 | +13.8 | +57.6 | +67.9 | −7.8 | −20.9 |

Fewer units make the clock inverter follow the taps more closely, but the threshold then sits low at
every corner, and a longer trim raises the slow corners about three times as much as the fast ones.
At 4 units and trim lengths x1.5, 10 samples at ss_cold gave a raw sigma of 33 ps and a trimmed
offset of −18.7 ps, one step of 18 ps, so neither was kept. A wider XK2 (two fingers) lowered the
threshold by another 20 to 30 ps, and half the centre cell's first-stage units raised it by 2 to 6 ps.

The kept set (c1k5) puts the raw threshold at code 8 at −3.7, +4.7, +27.9, −12.4 and −25.4 ps and
the search at codes 8, 6, 5, 9 and 10, with a trim step of 8.7, 13.8, 13.4, 7.5 and 8.3 ps. Twenty
seeds a corner on the core's path (seeds 1 to 20 of sim/corner.py, build/explore/me/c1k5):

| Corner | Trim codes | Searches on a rail | Raw sigma (ps) | Nearest rail (sigma) | Largest offset after trim (ps) |
|---|---|---|---|---|---|
| tt | 4 to 10 | 0 | 11.7 | 4.9 | 9.7 |
| ss_hot | 4 to 10 | 0 | 17.2 | 5.6 | 12.9 |
| ss_cold | 3 to 8 | 0 | 17.8 | 4.0 | 12.5 |
| ff_cold | 4 to 11 | 0 | 10.7 | 4.0 | 7.4 |
| ff_hot | 8 to 12 | 0 | 9.1 | 3.8 | 10.6 |

The nearest rail is (7 x step − |mean threshold at code 8|) over the sigma, since the search ends on
a rail when the threshold lies more than seven steps from code 8.

## Result in CI

The clean-clone CI run of be77075 (the models configuration's tdc bench, drawn TDC's extraction with
the refbuf and DAC schematics, 20 samples a corner, thresholds bracketed to 2 ps after trim and 6 ps
before, build/signoff/tutvane/spec/tdc of that run):

| Corner | Trim codes | Searches on a rail | Raw threshold mean, sigma (ps) | Nearest rail (sigma) | Largest offset before, after trim (ps) |
|---|---|---|---|---|---|
| tt | 4 to 10 | 0 | −3.2, 11.1 | 5.2 | 27.0, 9.35 |
| ss_hot | 4 to 10 | 0 | −0.2, 16.3 | 5.9 | 32.5, 13.38 |
| ss_cold | 3 to 8 | 0 | +21.8, 16.7 | 4.3 | 47.0, 11.93 |
| ff_cold | 5 to 11 | 0 | −9.0, 9.4 | 4.6 | 30.6, 7.37 |
| ff_hot | 8 to 12 | 0 | −22.1, 9.0 | 4.0 | 40.0, 9.78 |

The nearest rail takes the nominal trim steps above. The TDC alone at tt (the drawn block's own
configuration, same run) passed with 9.33 ps at most after trim. In the closed loop of the same run
every corner held lock for 20 cycles, with the trim searched on the core at 9, 9, 6, 9 and 12 and a
deterministic jitter of 26.37, 32.53, 27.47, 25.35 and 38.26 ps (tt, ss_hot, ss_cold, ff_cold,
ff_hot), against 24.97, 21.73, 26.20, 24.32 and 24.16 ps with the old TDC in the CI run of 902be16.
The tdc bench took 5729 CPU-s for its 100 samples, 57 s a sample.

With the DAC's spill amplifier (doc/notes/dac_carry.md) the clean-clone CI run of 2ea0962 gave
trim codes 4 to 10, 4 to 10, 2 to 9, 4 to 10 and 8 to 13 (tt, ss_hot, ss_cold, ff_cold, ff_hot), no
search on a rail, and 9.00, 11.91, 13.87, 8.41 and 8.20 ps at most after trim. The raw thresholds'
mean and sigma were −0.4 and 12.5, +3.1 and 19.5, +25.9 and 20.7, −7.1 and 9.2, and −20.1 and 9.6
ps, so ss_cold, where the mean moved up by 4 ps, is now the corner nearest a rail.

The CI run of afce2f4 had the brackets at 4 and 16 ps, to save conversions, and gave the same trim
codes with 12.89 ps at most after trim and raw sigmas of 9.2 to 18.8 ps. The coarser raw bracket
added its own spread to the sigma, and the limit's figure is now measured as finely as before this
work.

## The trim's carry

With the bits driven by ideal sources the steps of the trimmed cell are 9.6 to 11.4 ps at tt on the
schematic (build/explore/me/p16id_tt). Through the core's inv_1 they are 8.6, 7.2, 10.4, 1.5, 11.4,
10.0, 11.7, −12.4 and so on (p16sch_tt), the same for width and length weighting. The charge that a
high bit's channel gives up as the tap rises lifts the bit line through the inverter's output
resistance, so a wide bit loses part of its weight, and the code 7 to 8 carry is negative at every
corner. Near that carry the search can keep a code one step from the best, and the largest offset
after trim above stayed within 13 ps. A decoupling capacitor on each bit inside the TDC, about eight
times its trim device's gate, would make the steps even, and is not built yet.
