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

`make -j2 loop_75` runs the closed loop (transistors with the extracted TDC, the shipped logic in
d_cosim) at 75 MHz at ss_cold and ff_cold, with band, preset, trim and gains from the block benches as
`make loop` takes them, holds 30 cycles after lock with no phase step, prints the codes held in lock
and fails when dj_pp_ps is over 60 ps. Its first run, at 9617300 (run folders
build/runs/loop/75mhz/C):

| Corner | Band, preset, trim, ki_fine, mantissa | Lock at cycle | Locked cycles | Codes in lock | dj_pp_ps | CPU-s |
|---|---|---|---|---|---|---|
| ss_cold | 5, 27, 4, 10, 4 | 67 | 32 | 34, 35 | 56.36 | 1810 |
| ff_cold | 0, 40, 9, 10, 2 | 60 | 32 | 45, 46 | 40.91 | 1828 |

Both held two codes, and the target passed. At ss_cold two codes already take 56.36 ps of the 60, so
a third code is over the limit. The search on the core trims ss_cold to 4 here.
