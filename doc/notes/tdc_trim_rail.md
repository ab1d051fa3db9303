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
