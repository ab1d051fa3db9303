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

## Attempt 4: gains from the kept band's own slope

The band search now counts the kept band 32 codes either side of its lock code, over 128 cycles,
and sets ki_fine and the kept band's mantissa from the count difference, which is about 8192 times
the band's relative slope a code (doc/notes/logic_loop_gain.md). The mantissa presets rise by 1.14
a band, because the tap follows the lock current. A band whose lock code lies above 96 on its chord
is kept only when the other candidate is as high, and the fine gear may settle on three codes when
its step passes half a code. The model's preset, loss-of-reference and modulation cases now start
with gain_count, so that they run with the gains a cold start would set.

On the block parameters from before the line's weighted band capacitors (model cases of
sim/model.py on the parameter files it wrote then, run folder build/runs/logic/dev/C):

| Corner | bw_mhz (75 MHz: 40, 60 ps; 100 MHz: 40, 60 ps) | peaking_db | lock_us 75, 100 MHz | fails |
|---|---|---|---|---|
| tt | 7.92, 4.60, 6.33, 3.86 | 0.49 | 0.934, 0.681 | 0 |
| ss_hot | 5.22, 3.22, 5.68, 3.64 | 0.75 | 0.801, 0.571 | 0 |
| ss_cold | 6.07, 3.89, 3.53, 7.99 | 23.01 | 0.841, 0.691 | 0 |
| ff_cold | 4.08, 3.15, 5.31, 3.61 | 0.63 | 0.894, 0.851 | 0 |
| ff_hot | 5.29, 3.53, 5.22, 3.63 | 0.30 | 0.987, 0.691 | 0 |

The 23 dB at ss_cold is at 0.5 MHz and 60 ps at 100 MHz. sim/model.py still picks the band for the
preset cases by the even bracket alone, so there the preset band was band 6 with its lock code at
103.5, which the logic's own search no longer keeps, and the modulation pushed the code past the
hop threshold at 111, so a hop fell inside the measurement. With the line's weighted capacitors
both pick the same band at every corner.

With the line's weighted band capacitors (`python3 sim/model.py --corner C --out
build/runs/logic/model/C`, model on the schematic blocks' benches at that corner):

| Corner | DAC step at lock, 75 and 100 MHz (ps) | TDC tap (ps) | Acquisition gain, 75 and 100 MHz | bw_mhz (75 MHz: 40, 60 ps; 100 MHz: 40, 60 ps) | peaking_db | lock_us 75, 100 MHz | fails |
|---|---|---|---|---|---|---|---|
| tt | 26.7, 17.2 | 102.3 | 0.205, 0.208 | 6.18, 3.52, 5.52, 3.33 | 0.58 | 0.934, 0.791 | 0 |
| ss_hot | 17.7, 24.6 | 146.4 | 0.193, 0.214 | 4.69, 3.16, 6.22, 4.35 | 0.48 | 0.867, 0.591 | 0 |
| ss_cold | 21.5, 12.8 | 148.0 | 0.178, 0.175 | 3.75, 2.82, 4.51, 2.99 | 0.12 | 0.961, 0.701 | 0 |
| ff_cold | 53.3, 28.7 | 77.5 | 0.209, 0.230 | 3.13, 3.14, 6.47, 4.31 | 0.63 | 0.947, 0.741 | 0 |
| ff_hot | 31.1, 25.6 | 78.9 | 0.185, 0.257 | 5.86, 3.45, 5.96, 4.06 | 0.92 | 0.987, 0.681 | 0 |

The acquisition gains are from the cold start's `gains` line (`build/model/obj_dir/tutvane_model
+params=build/runs/logic/model/C/model_params.txt +case=cold +ref_mhz=F`), at the locked code
with the mean tap. Every printed bandwidth is inside 2 to 10 MHz, peaking stays below 1 dB, lock
from the preset takes under 1 µs and the acquisition gain is inside 0.13 to 0.29 at every corner
and reference. The smallest margin is ss_cold at 60 ps (2.82 MHz at 75 MHz), where ki_fine is held
at 15 by its four bits and a code moves the ring by 12.8 ps.

At ss_hot and 100 MHz the search keeps band 7 while band 6 lies nearer 800 MHz at code 64, and band
7 used to be drawn with band 6's shape. Fitted on its own codes (`make model CORNER=ss_hot`, run
folder build/runs/model/ss_hot, model), its lock code is 18.1, the DAC step there 22.7 ps and
ki_fine 13, and the bandwidth at 100 MHz reads 8.24 MHz at 40 ps and 4.89 MHz at 60 ps, the
closest any corner comes to 10 MHz.
