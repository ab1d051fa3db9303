# CPU time of the closed-loop bench

The closed-loop bench sets the wall time of CI, because its five corners are the longest runs of the
sign-off. Before this work the tt bench took 226 s for a full band table, 390 s for a free-running preset
run and 1638 s for the loop in a clean-clone CI run (2254 s in all), and CI took 45 minutes. The aim is
half of that, and CI under 30 minutes on 8 cores.

## Attempt 1: short block benches instead of the band table and preset run

The bench takes its band, start code, trim and gains from sim/model.py's measure_blocks (the bands the
band search visits, the kept band fitted, one TDC bench) and checks the start code once on the loop's
own core with a short free-running run. measure_blocks was shortened further, from 136.5 to 85.0 s at
tt (doc/notes/model_line_accuracy.md). The trim is searched on the core's calibration path, which
adds 65 to 100 s but removes a 20 to 45 ps error at the loop's zero (doc/notes/loop_bench_corners.md,
attempt 7).

In the clean-clone CI run of commit 8d07cf9 the tt bench took 239.3 s of block benches and 1156.3 s
of loop, 1395.7 s in all (62 % of 2254 s), and CI took 42 minutes (2538 s) and 187 CPU-minutes. The
loop itself is 945 to 1270 s a corner, for 96 to 111 reference cycles.

## Attempt 2: the truncation tolerance

ngspice lowers trtol from 7 to 1 when the deck holds XSPICE devices. With `set xtrtol=7` the tt loop
took 716.0 s instead of 1105.1 s, but dj_pp_ps moved from 36.29 to 43.54 ps, more than 2 ps, so the
loop keeps trtol = 1 (doc/notes/loop_timestep.md).

## Attempt 3: the longest bench first

signoff/tutvane.toml lists the loop bench first. In the run of attempt 1 the loops started only after
the line benches of every corner had ended, 4 to 6 minutes into the sign-off. In the clean-clone CI
run of commit 0ff5f5f the sign-off's spec group took 1822 s instead of 1889 s, and CI took 40 minutes
(2455 s) and 182 CPU-minutes, with the same figures at every corner. The loops took 1281 to 1489 s of
wall time a corner, well inside their 60-minute time-out.

## Next

The loop spends about 16 cycles in the bias step, 18 in six lock-entry frames, 19 in acquisition, 25
in the fine gear before lock, 8 held and 11 around the step (tt). A lock-entry update larger than one
acquisition step a frame, a shorter hold before the step, and a lower start error are the candidates
that leave the integration alone.
