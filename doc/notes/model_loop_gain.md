# Loop gain and bandwidth over the corners

The model bench (`python3 sim/model.py --corner C --out build/runs/model/C`, model on the block benches
at each corner, schematic blocks) measures the DAC step at the lock code and the transfer of the
locked bang-bang gear at 40 and 60 ps of reference period modulation. Both gears scale with the DAC
step. Attempts 1 and 2 ran before the line's tracking reference resistor was merged, when the DAC
step moved six times over the corners.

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
points. At ff_cold and 75 MHz, after a loss of reference, the acquisition gear with a gain of 0.88
and two cycles of latency settles into a limit cycle of eight reference cycles (code 52 to 55,
eight-period error −99 to +71 ps, counts 3 to 6), no lock run forms, the entry time-out runs out
and the logic ends in cal_fail. The lock from the preset happens to form a run first.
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

## Attempt 3: the line's tracking reference resistor

With the DAC's reference resistor partly an NMOS in triode (merged from the line's work), the same
bench at every corner gives:

| Corner | DAC step at 75 / 100 MHz (ps) | TDC tap (ps) | Acquisition gain at unity scale | bw_mhz at 40 / 60 ps, 75 MHz | at 100 MHz |
|---|---|---|---|---|---|
| tt | 39.9 / 26.8 | 105.2 | 0.473 / 0.318 | 4.61 / 3.54 | 4.72 / 3.10 |
| ss_hot | 29.4 / 26.5 | 147.0 | 0.250 / 0.225 | 3.82 / 2.57 | 4.44 / 3.14 |
| ss_cold | 34.9 / 10.0 | 145.3 | 0.300 / 0.086 | 4.59 / 2.92 | 1.66 / 1.18 |
| ff_cold | 52.3 / 23.7 | 76.6 | 0.854 / 0.387 | 6.13 / 4.54 | 4.07 / 2.77 |
| ff_hot | 30.7 / 19.4 | 77.6 | 0.495 / 0.313 | 3.95 / 2.72 | 3.34 / 2.28 |

The spread at ss_hot is gone, and loop_bandwidth now misses only at ss_cold and 100 MHz. There the
band search keeps band 6, whose counts at codes 16 and 112 (679 and 807 MHz) bracket 800 MHz more
evenly than band 7's (798 and 949 MHz), but the lock code is then 103.5, on the flat top of the
band, where one code moves the eight periods by only 10 ps. ff_cold at 75 MHz still fails to relock
after a loss of reference, with an acquisition gain of 0.85 at its lock code of 33.

At each band's code 64, the scale that gives a gain of 0.2 now moves by less than two between
corners, and these values keep 0.13 to 0.29 there at every corner:

| Band | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| Scale for 0.2 at tt, ss_hot, ss_cold, ff_cold, ff_hot | 4 5 4 3 3 | 4 5 5 3 3 | 5 6 5 4 4 | 5 7 6 4 5 | 7 8 7 5 5 | 8 9 8 6 6 | 10 12 11 7 7 | 11 14 13 8 8 |
| Proposed scale | 4 | 4 | 5 | 5 | 6 | 7 | 9 | 10 |

The lock code, though, lands anywhere in the band, and the code map is concave, so the step at the
lock code differs from code 64 by up to about 2.5 times (ff_cold at code 33, ss_cold at 103.5).
Scaling both gears from the kept band's counted chord, as in attempt 2, covers that as well.
