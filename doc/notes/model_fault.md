# DAC resistor fault

tests/faults/dac_resistor_half.patch draws the poly part of the DAC's reference resistor (XRb) at
half its length. The poly is a quarter of the reference resistance and the rest is the tracking
NMOS, so the resistance falls by about an eighth and the beta multiplier's current rises by about a
third. Every band of the ring then runs faster, and sign-off must see loop_bandwidth fail.

## Where it is caught

The band search and the slope count set the band and both gears from the ring as it is, so a
faster ring alone does not move the bandwidth. The fault shows only where the lowest band can no
longer come down to 600 MHz. We ran the model bench on a patched copy of the project, one corner at
a time (`python3 sim/model.py --corner C --out build/runs/model/fault/C` in
build/runs/model/fault/copy, model on the schematic blocks' benches at that corner):

| Corner | Band 0, codes 0 and 64 (MHz) | bw_mhz (75 MHz: 40, 60 ps; 100 MHz: 40, 60 ps) | lock_us 75, 100 MHz | peaking_db | fails |
|---|---|---|---|---|---|
| ff_cold | 570.5, 712.8 | 0, 0, 6.27, 4.16 | 99, 0.781 | 99 | 4 |
| ff_hot | 500.8, 624.0 | 5.12, 3.57, 6.94, 4.57 | 1.014, 0.741 | 0.43 | 0 |
| tt | 493.7 at code 64 | 4.88, 3.69, 5.60, 3.53 | 0.961, 0.711 | 0.26 | 0 |

At ff_cold no band brackets 600 MHz between codes 16 and 112, since band 0 already runs at about
615 MHz at code 16. The model bench then has no lock band at 75 MHz and prints a bandwidth of 0
for both amplitudes, a peaking of 99 dB and a lock time of 99 us, and the cold start at 75 MHz ends
in cal_fail. loop_bandwidth, loop_peaking, lock_time and model_checks all fail at ff_cold, so the
[[fault]] entry keeps `fails = "spec:loop_bandwidth"`. Without the fault, band 0 at ff_cold runs at
502.3 MHz at code 0 and 662.0 MHz at code 64 (`make model CORNER=ff_cold`, run folder
build/runs/model/ff_cold).

Band 0 at code 64 runs 5 % faster at tt and 8 % faster at ff_cold than without the fault. At tt
and ff_hot the search keeps the same bands as without it and locks about 20 codes lower (at tt
code 44.1 against 67.1 at 75 MHz, and 43.6 against 66.3 at 100 MHz), where the slope count sets
gains for the steeper part of the band, so nothing fails. The slow corners have even more room at
the bottom of the range, so they were not run.

The catch rests on the range at ff_cold and 75 MHz alone. If the lowest band gains reach
downwards, this fault will stop being caught, and a larger slip (the whole reference resistance
at half its value) would then be the one to plant.
