# Line and DAC at the crossings

Beyond its five corners, the specification's ranges allow slow and fast devices with either end of
the supply, the temperature and the passives. The short benches of the line and the DAC were run once
at each crossing that sim/corner.py knows, outside the sign-off (`make line_crossings`, schematic
with estimated wire loads). The top is band 7 at code 127 (ring_speed deck), the bottom is band 0 at
code 0 (line_slowest deck), the currents are those of the line's NMOS starve mirror (dac_bias deck),
and the settling time is that of the dac_startup deck.

| Crossing | Process, supply, temperature, passives | Top (MHz) | Bottom (MHz) | Mirror at code 0 and 127 (uA) | Bias settles (ns) |
|---|---|---|---|---|---|
| ff_hot_lowv | ff, 1.71 V, 125 °C, low | 1212 | 405 | 413, 756 | 90 |
| ss_cold_lowrc | ss, 1.71 V, −40 °C, low | 962 | 332 | 454, 801 | 99 |
| ss_hot_lowrc | ss, 1.71 V, 125 °C, low | 924 | 333 | 391, 695 | 118 |
| ff_cold_highrc | ff, 1.89 V, −40 °C, high | 1513 | 353 | 496, 923 | 80 |
| ff_hot_highrc | ff, 1.89 V, 125 °C, high | 1364 | 349 | 454, 832 | 92 |

Because the band overlap is the row that failed before, the whole line bench was also run at the two
crossings nearest its weak spots. At ss_hot_lowrc it gives f_low_mhz = 334, f_high_mhz = 918 and
overlap_pct = 40.9, and at ff_hot_lowv 406, 1203 and 49.8.

Nothing stops working at a crossing and no row is missed. The top speeds lie above the slowest corner
(906 MHz at ss_hot), the bottoms lie below the fastest (499 MHz at ff_cold), and the bias settles
within the 160 ns that the sequencer allows at 100 MHz. The five corners therefore bound these cases,
and they stay listed here rather than as rows of signoff/tutvane.toml.
