# DAC resistor fault

tests/faults/dac_resistor_half.patch draws the poly part of the DAC's reference resistor (XRb) at
half its length. The poly is a quarter of the reference resistance and the rest is the tracking
NMOS, so the resistance falls by about an eighth and the beta multiplier's current rises by about a
third. Every band of the ring then runs faster, and sign-off must see loop_bandwidth fail.

## Where it is caught

The band search and the slope count set the band and both gears from the ring as it is, so a
faster ring alone does not move the bandwidth. The fault shows only where the lowest band can no
longer come down to 600 MHz. We first ran the model bench on a patched copy of the project, one
corner at a time (`python3 sim/model.py --corner C --out build/runs/model/fault/C` in
build/runs/model/fault/copy), and then let sign-off plant it and run loop_bandwidth at every corner
(`signoff run signoff/tutvane.toml --only faults -j 2 --out build/runs/model/signoff_faults`, the
patched runs under faults/dac_resistor_half/run/spec/model there). The figures below are from the
sign-off run, model on the schematic blocks' benches at each corner:

| Corner | bw_mhz (75 MHz: 40, 60 ps; 100 MHz: 40, 60 ps) | peaking_db | fails |
|---|---|---|---|
| tt | 4.88, 3.69, 5.60, 3.53 | 0.26 | 0 |
| ss_hot | 5.39, 3.61, 3.50, 2.32 | 0.68 | 0 |
| ss_cold | 6.67, 3.83, 5.43, 3.33 | 0.19 | 0 |
| ff_cold | 0, 0, 6.27, 4.16 | 99 | 4 |
| ff_hot | 5.08, 3.57, 5.90, 3.85 | 0.27 | 0 |

Sign-off reported loop_bandwidth failing at ff_cold ("0 MHz ... at ff_cold"). Its check of the
clean copy was stopped before it finished, so that run gave no verdict on the fault as a whole. In
the copy run at ff_cold band 0 ran at 570.5 MHz at code 0 and 712.8 MHz at code 64.

At ff_cold no band brackets 600 MHz between codes 16 and 112, since band 0 already runs at about
615 MHz at code 16. The model bench then has no lock band at 75 MHz and prints a bandwidth of 0
for both amplitudes, a peaking of 99 dB and a lock time of 99 us, and the cold start at 75 MHz ends
in cal_fail. loop_bandwidth, loop_peaking, lock_time and model_checks all fail at ff_cold, so the
[[fault]] entry keeps `fails = "spec:loop_bandwidth"`. Without the fault, band 0 at ff_cold runs at
502.3 MHz at code 0 and 662.0 MHz at code 64 (`make model CORNER=ff_cold`, run folder
build/runs/model/ff_cold).

Band 0 at code 64 runs 5 % faster at tt (493.7 MHz) and 8 % faster at ff_cold than without the
fault. At the other corners the search keeps the same bands as without it and locks 16 to 28
codes lower (at tt code 44.1 against 67.1 at 75 MHz, and 43.6 against 66.3 at 100 MHz), where the
slope count sets gains for the steeper part of the band, so nothing fails. Only ss_hot at 100 MHz
changes band, from band 7 at code 18.1 to band 6 at code 86.9, and its bandwidth at 60 ps falls to
2.32 MHz.

The catch rests on the range at ff_cold and 75 MHz alone. If the lowest band gains reach
downwards, this fault will stop being caught, and a larger slip (the whole reference resistance
at half its value) would then be the one to plant.

## After the DAC's settling change

The DAC's output now sits on gain-of-four mirrors (doc/notes/dac_settling.md), and band 0 at ff_cold
comes down to 477.8 MHz in the line bench. On a copy with the poly-only patch the model bench at
ff_cold (`python3 sim/model.py --corner ff_cold`, model) printed bw_mhz = 5.30 and 3.58 at 100 MHz,
peaking 0.80 dB and fails = 0, so that slip was no longer caught at any corner.

The patch now draws the whole reference resistance at half its value, the poly at half its length
and the triode NMOS at twice its width. On a copy with it the model bench at tt printed lock_us = 99
at 75 MHz (no lock), bw_mhz = 0, 0, 0.58 and 0.50, peaking 99 dB and fails = 6, so loop_bandwidth
fails. A second slip was tried the same way at tt and is not caught: bit 0's sink drawn twice
(m=2 mult=2), which gave bw_mhz = 6.11, 4.10, 5.40 and 3.54 and fails = 0. Why the model does not
see that step pattern was not analysed.
