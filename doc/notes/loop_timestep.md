# Time step of the loop's jitter figure

The loop deck limits ngspice's step to 25 ps, 50 steps of an 800 MHz period, which is enough for the
ring's frequency. A jitter figure would want 200 steps a period, so the tt loop was run with the same
preset at tmax = 6 ps and everything else equal. This was done twice, because the figure that sets
dj_pp_ps changed with the logic.

## First logic

Both runs used the first logic, before the lock hand-over was changed, with the phase step after lock
(band 5, dac_preset 41, trim 6, transistors).

| Run | tmax | dj_pp_ps | start_error_ps | Largest spread, cycles 77 to 84 | Accepted time points | CPU |
|---|---|---|---|---|---|---|
| build/runs/loopbench/new_tt | 25 ps | 57.76 | 290.1 | 22.9 ps | 50 329 | about 790 s |
| build/runs/loopbench/step6_tt | 6 ps | 56.50 | 269.7 | 31.6 ps | 145 006 | about 1590 s |

The two dj_pp_ps figures differ by 1.3 ps, inside 2 ps. Both are set by the lock hand-over, at cycles 65
and 66, where the error is about 55 ps in both runs. The finer step makes the free ring 20 ps slower over
eight periods (0.2 %) at the same code, so the two runs took different paths through acquisition, and
the steady dither after the hand-over sat at different errors: 52 and 53 with −8 and +16 ps at 25 ps,
51 and 52 with −2 and +27 ps at 6 ps. The CPU figures are wall times of single-threaded runs on a
loaded machine, because these runs predate the bench's own CPU print.

## Second logic

Both runs used the logic that declares lock after the fine gear has settled, with the refbuf, div8 and
line of attempt 3 in doc/notes/loop_bench_corners.md (band 4, dac_preset 54, trim 7, transistors). The
figures are measure.py of the same commit on both tables.

| Run | tmax | dj_pp_ps | start_error_ps | Lock at cycle | Largest spread after the gate's transient | Accepted time points | loop_cpu_s |
|---|---|---|---|---|---|---|---|
| build/runs/loopbench/tt3 | 25 ps | 57.21 | 342.0 | 113 | 34.5 ps | 77 464 | 1218.7 |
| build/runs/loopbench/tt3_step6 | 6 ps | 56.10 | 323.6 | 115 | 29.4 ps | 227 432 | 2246.3 |

The two differ by 1.1 ps. In both, the gate's opening gives the shortest periods (1220 ps) and a
cycle in which the code changes gives the longest.

## Truncation tolerance

With any XSPICE device in the deck, ngspice lowers trtol from 7 to 1 for the whole circuit (its log
says "Reducing trtol to 1 for xspice 'A' devices"), so the loop runs with a tighter time-step control
than the block benches, which have no such device. `set xtrtol=7` in the deck's control section keeps
the default. Both runs below used the same preset with the logic's gain presets (band 4, dac_preset
55, trim 5, tt, transistors, `python3 sim/loop.py --corner tt --band 4 --preset 55 --trim 5`).

| Run | trtol | start_error_ps | Lock at cycle | dj_pp_ps | loop_cpu_s |
|---|---|---|---|---|---|
| build/runs/loop/trtol1_tt | 1 | 321.4 | 77 | 67.01 | 938.2 |
| build/runs/scratch/xtrtol7_tt (a copy of the deck with xtrtol) | 7 | 350.6 | 84 | 53.09 | 660.8 |

The looser control makes the free ring 29 ps slower over eight periods (0.3 %), about as much as the
6 ps step moved it the other way, so the two runs took different paths. Both dithered over three
codes before lock with errors spanning about 40 ps, and in both dj_pp_ps is set by the open gate's
load on the ring in the cycles after lock, so the 14 ps between them is where the gate opened in the
dither, not the integration. This does not show the two equal, so the loop keeps trtol = 1.

The same comparison was made again with every block of attempt 7 in doc/notes/loop_bench_corners.md,
where the open gate no longer moves the ring, on the loop bench as sign-off runs it (tt, transistors,
`python3 sim/loop.py --corner tt`, a copy of the deck with `set xtrtol=7` for the second run).

| Run | trtol | start_error_ps | Lock at cycle | dj_pp_ps | agree_pct | loop_cpu_s |
|---|---|---|---|---|---|---|
| build/runs/loop/f_tt | 1 | 302.2 | 85 | 36.29 | 8.8 | 1105.1 |
| build/runs/scratch/x7_tt | 7 | 332.9 | 87 | 43.54 | 9.8 | 716.0 |

The looser control saves 35 % of the loop's CPU, but the two dj_pp_ps figures differ by 7.3 ps, more
than the 2 ps that a cheaper integration may move the figure, so the loop keeps trtol = 1.

## Conclusion

Both pairs differ by less than 2 ps, so sign-off keeps tmax = 25 ps. The finer step moves the free ring
by about 20 ps over eight periods (0.2 %) and the steady dither by 5 to 9 ps of spread, because the
loop then rests on a slightly different pair of codes, but not the figure over the locked window. It
costs 1.8 to 2 times the CPU.
