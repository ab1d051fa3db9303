# Reference buffer, TDC, divider and clock gate at the crossings

The specification's ranges allow corners beyond the five of sign-off. sim/corner.py knows five of
them, and the shortest bench of each of our blocks was run once at each, outside sign-off
(`make refbuf_crossings` runs them all). Every figure is schematic with estimated wire loads.

| Crossing | Process, supply, temperature, passives |
|---|---|
| ff_hot_lowv | ff, 1.71 V, 125 °C, low |
| ss_cold_lowrc | ss, 1.71 V, −40 °C, low |
| ss_hot_lowrc | ss, 1.71 V, 125 °C, low |
| ff_cold_highrc | ff, 1.89 V, −40 °C, high |
| ff_hot_highrc | ff, 1.89 V, 125 °C, high |

The five sign-off corners move the passives with the process (ss with high, ff with low). cgate and
div8 hold no kit resistor or capacitor, so at the four rc crossings their benches are the sign-off
corners' own runs, and they print the same figures to the last digit (div8_window gives 302, 292
and 325 ps at both ss_cold and ss_cold_lowrc). Only ff_hot_lowv is a new device corner for them.

## Divider and clock gate

`make div8_window`, `make gate` and `make gate_reset`, run folders build/runs/loopckt/div8_window_C,
gate_C and gate_reset_C.

| Crossing | Window open, close, margin (ps) | min_pulse_pct | duty_pct | Output in and after reset (mV) | CPU (s) |
|---|---|---|---|---|---|
| ff_hot_lowv | 207, 216, 401 | 47.8 | 52.1 | 0.3 at most | 9 + 32 + 13 |
| ss_cold_lowrc | 302, 292, 325 | 46.1 | 53.8 | 0.0 | 12 + 28 + 18 |
| ss_hot_lowrc | 276, 289, 328 | 48.9 | 51.1 | 0.0 | 14 + 26 + 20 |
| ff_cold_highrc | 175, 186, 446 | 47.3 | 52.5 | 0.0 | 9 + 23 + 16 |
| ff_hot_highrc | 171, 196, 436 | 48.1 | 51.9 | 0.4 at most | 7 + 20 + 14 |

At ff_hot_lowv the divider is slower than at ff_hot (open 207 ps against 175 to 203 ps at the other
fast cases) and lies between the fast and slow corners. The gate meets 45 % everywhere, and the clear
holds the output low through a reset at every crossing.

## Reference buffer

`make window` (refbuf, line, DAC and div8, band and code of mk/refbuf.mk, run folders
build/runs/loopckt/window_C). The bands and codes of the crossings were picked before the line's
weighted band capacitors, and at three crossings the bench's ring is far from 800 MHz, so its
reference does not meet the ring's edge. The select window and the reference path are still those of
the blocks.

| Crossing | ring_mhz | open_ps | close_ps | ref_after_ring_ps | mux_close_ps | CPU (s) |
|---|---|---|---|---|---|---|
| ff_hot_lowv | 824.2 | 197 | 210 | 296 | 324 | 140 |
| ss_cold_lowrc | 869.4 | 276 | 283 | 795 | 820 | 145 |
| ss_hot_lowrc | 848.0 | 270 | 288 | 572 | 603 | 131 |
| ff_cold_highrc | 690.7 | 162 | 177 | | | 111 |
| ff_hot_highrc | 710.4 | 162 | 188 | | | 126 |

Where the ring is fast, the late reference is injected and the multiplexer returns to the ring 25 to
31 ps after it (mux_close_ps), as at the corners. Where the ring is slow (ff_cold_highrc and
ff_hot_highrc, at 86 to 89 % of 800 MHz), the reference comes before the window and is not
injected, so those two rows give the window alone. The window opens 162 to 276 ps after the falling
edge and the divider closes it 177 to 288 ps after the rising edge, inside the span of the corners.

## TDC

`make tdc_tap` (the TDC alone at 35 µA, trim code 8, run folders build/runs/loopckt/tap_C) and `make
trim_search` on the core's calibration path (band and code of mk/refbuf.mk, run folders
build/runs/loopckt/trim_search_C).

| Crossing | Tap (ps) | Stop clock after tap 5 (ps) | Trim step, range (ps) | Trim found | Trim step in the core (ps) | Centre offset at code 8 (ps) | CPU (s) |
|---|---|---|---|---|---|---|---|
| ff_hot_lowv | 91.5 | −44.6 | 6.1, 92 | 8 | 7.6 | +3.8 | 285 + 64 |
| ss_cold_lowrc | 144.3 | −126.6 | 8.0, 120 | 0 | 7.7 | −57.9 | 295 + 81 |
| ss_hot_lowrc | 137.8 | −68.4 | 7.0, 106 | 6 | 8.1 | −12.1 | 259 + 96 |
| ff_cold_highrc | 82.0 | −22.4 | 7.2, 107 | 9 | 7.0 | +10.5 | 240 + 64 |
| ff_hot_highrc | 81.3 | +3.4 | 6.6, 99 | 15 | 7.4 | +55.8 | 213 + 98 |
| ss_cold, for comparison | 144.4 | −79.4 | 8.1, 121 | 3 | 7.8 | −35.2 | 278 + 97 |
| ff_hot, for comparison | 81.2 | −24.9 | 6.6, 99 | 12 | 7.0 | +31.4 | 187 + 96 |

The tap stays within 70 to 180 ps everywhere. The trim search, however, ends on its rails at two
crossings: at 0 for ss_cold_lowrc, where code 1 still reads 0, and at 15 for ff_hot_highrc, where
code 15 still reads 1. The logic's search declares cal_fail at code 0 or 15, so the loop would not
start there.

The cause is XCclk, the 10 fF MIM capacitor that makes the unstarved part of the TDC's stop delay.
At 35 µA the stop clock comes 47 ps earlier against tap 5 at ss_cold_lowrc than at ss_cold (−126.6
against −79.4 ps), and 28 ps later at ff_hot_highrc than at ff_hot (+3.4 against −24.9 ps). Only
the passives differ between those pairs. The passives' corner therefore adds to the spread of the
device corners, which already use codes 3 to 12 (doc/notes/refbuf_loop_zero.md), and pushes the two
extreme cases past the ends of the range.

This was not mended here, and the case stays listed. The TDC is the drawn block, and the fix belongs
in its stop path: a load made of devices in place of XCclk, so that the whole stop delay follows the
transistors as the start path does, then the trim search again at the corners and at these
crossings.
