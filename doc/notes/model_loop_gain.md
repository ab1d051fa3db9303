# Loop gain and bandwidth over the corners

The model bench (`python3 sim/model.py --corner C --out build/runs/model/C`, model on the block benches
at each corner, schematic blocks) measures the DAC step at the lock code and the transfer of the
locked bang-bang gear at 40 and 60 ps of reference period modulation. The DAC step moves six times
over the corners, and both gears scale with it.

| Corner | DAC step at 75 / 100 MHz (ps) | TDC tap (ps) | Acquisition gain at unity scale | bw_mhz at 40 / 60 ps, 75 MHz | at 100 MHz |
|---|---|---|---|---|---|
| tt | 35.4 / 24.3 | 105.5 | 0.420 / 0.288 | 4.59 / 2.98 | 4.34 / 2.85 |
| ss_hot | 13.1 / 9.75 | 135.7 | 0.121 / 0.090 | 1.61 / 1.15 | 1.63 / 1.13 |
| ss_cold | 58.9 / 22.5 | 160.7 | 0.458 / 0.175 | 6.80 / 5.10 | 3.87 / 2.64 |
| ff_cold | 58.5 / 39.3 | 83.2 | 0.879 / 0.590 | 6.82 / 5.09 | 6.37 / 4.37 |
| ff_hot | 39.2 / 25.5 | 77.4 | 0.633 / 0.412 | 4.87 / 3.45 | 4.39 / 2.93 |

## Attempt 1: the logic's presets

With ki_acq 10, every band's scale at 8 and ki_fine 8, loop_bandwidth misses at ss_hot (1.13 to
1.63 MHz against 2 MHz), and the acquisition gain is outside 0.13 to 0.29 at eight of the ten
points. At ff_cold and 75 MHz the gain of 0.88 with two cycles of latency keeps lock entry from
converging after a loss of reference, the entry time-out runs out and the logic ends in cal_fail.
peaking_db stays at or below 1.38 dB everywhere.

The per-band scale that puts the acquisition gain at 0.2 differs by up to five times between
corners for the same band (band 4: 3 at ff_cold, 10 at ss_hot), and ki_fine is one register for
every band. No corner-independent setting can hold the gain within 0.13 to 0.29, and the
bang-bang bandwidth, which follows ki_fine times the DAC step, would need a range of nine between
ss_hot at 60 ps and ff_cold at 40 ps against the five that 2 to 10 MHz allows.

## Attempt 2: gains set per corner

Run as model cases with the testbench writing the registers (not a product setting):

| Corner | ki_fine, scales | bw_mhz 75 MHz | bw_mhz 100 MHz | peaking_db | lor, preset cases |
|---|---|---|---|---|---|
| ss_hot | 15, bands 4 and 6 at 15 | 3.47 / 2.30 | 3.50 / 2.31 | 0.13 | pass |
| ff_cold | 8, band 2 at 2, band 4 at 3 | 6.77 / 5.06 | 6.79 / 4.54 | 0.82 | pass |

Every row then holds at those corners. The band search already counts the kept band at codes 16
and 112, and the DAC step follows from that chord, δ ≈ (c112 − c16)·T_ref/6144 in eight-period
error. Setting scale ≈ 135/δ and ki_fine ≈ 190/δ (δ in ps, clamped to 1 to 15) from the counts
would give these values at every corner. That is a change to the logic and is not made here.
