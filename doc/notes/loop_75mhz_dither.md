# Deterministic jitter at a 75 MHz reference, where one DAC code is a large share of 60 ps

## The fault

At ss_cold and ff_cold with a 75 MHz reference one DAC code moves the eight-period sum by 42 to 48 ps
(dac_step_ps of the block benches below), and the band search floors ki_fine at 10, a fine step of
10/16 of a code. The lock detector counts three adjacent codes as settled whenever ki_fine is above
8. When the loop's zero lies near the middle of a code, the fine gear can cross that code both ways
and turn only at the codes either side, so each injected edge takes up a whole code's error. Whether
a part dithers on two codes or three depends on where its zero falls against the code grid, so on its
reference and its TDC's residual offset. The closed loop in CI runs at 100 MHz alone, where one code
is 15 to 26 ps.

## Bench

`make -j3 loop_75` runs the closed loop (transistors with the extracted TDC, the shipped logic in
d_cosim) at 75 MHz at ss_cold and ff_cold, with band, preset, trim and gains from the block benches as
`make loop` takes them, holds 30 cycles after lock with no phase step, prints the codes held in lock
and fails when dj_pp_ps is over 60 ps. Its first run, at 9617300 (run folders
build/runs/loop/75mhz/C):

| Corner | Band, preset, trim, ki_fine, mantissa | Lock at cycle | Locked cycles | Codes in lock | dj_pp_ps | CPU-s |
|---|---|---|---|---|---|---|
| ss_cold | 5, 27, 4, 10, 4 | 67 | 32 | 34, 35 | 56.36 | 1810 |
| ff_cold | 0, 40, 9, 10, 2 | 60 | 32 | 45, 46 | 40.91 | 1828 |

Both held two codes. At ss_cold two codes already take 56.36 ps of the 60. The search on the core
trims ss_cold to 4 here, so the target's third case, ss_cold_trim5, writes trim 5 with band 5,
preset 27, ki_acq 10, ki_fine 10 and mantissa 4 (`sim/loop.py --corner ss_cold --ref-mhz 75 --band 5
--preset 27 --trim 5 --ki-acq 10 --ki-fine 10 --scale 4 --hold 30 --no-step`, same commit, run folder
build/runs/loop/75mhz/ss_cold_trim5). It declared lock at cycle 67 and held 32 locked cycles on codes
34 to 36, with dj_pp_ps = 66.74 ps (1410 CPU-s), so the target fails there. In lock the code ran 36,
35, 35, 36, 36 and so on, and later 35 for six cycles and once 34, 34.

The row is missed at ss_cold and 75 MHz whenever the zero falls mid-code. No fix is tried yet.
