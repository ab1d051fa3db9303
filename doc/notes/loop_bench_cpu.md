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

## Where the time goes

The file times in build/signoff/tutvane/spec of that run show that the order of the benches in
signoff/tutvane.toml decides nothing. The sign-off starts its runs in the order of the locked rows,
eight at a time, so the line bench at five corners and the model bench at three went first, and the
loops started 189 to 306 s in, as line and model runs ended. The spec group ended with the ff_cold
loop at 1822 s, and the faults took 552 s after it, the model bench at five corners on two cores for
dac_resistor_half. Everything that the line and model benches cost therefore adds to the wall time
twice, once before the loops start and once in the fault tail.

At tt the loop ran 105 reference cycles: about 3 before the bias step, 16 in it, 18 in six
lock-entry frames, 14 converging in acquisition, 17 in the lock run, 17 in the fine gear, 8 held
and 11 around the step (build/signoff/tutvane/spec/loop/tt/command.log of that run).

## Attempt 4: a shorter lock sequence

Three changes to the logic, each kept as design (rtl/README.md):

- Lock entry updates by three acquisition steps a frame (ENTRY_GAIN). A frame measures the code in
  force with no latency, so its loop gain is three times the acquisition gain, 0.4 to 0.9 for the
  0.13 to 0.29 that the gains allow, and it never overshoots. The entry-cadence case of the logic
  testbench now checks the size of each update, and runs at count 3 so that nine updates stay clear
  of the rail.
- The lock run in acquisition is 8 codes long instead of 16, and needs the count to cross back
  once instead of three crossings, because the acquisition dither has a period of about six cycles
  and three crossings do not always fit in 8 codes. The fine gear then takes over from the run's
  mean code with the fraction at one half (doc/notes/logic_fine_fraction.md).
- The bias step is 12 cycles instead of 16. The DAC settles within 110 ns of bias_en at ss_hot, the
  slowest corner (doc/notes/dac_startup.md). In the CI run at ss_hot the free ring's eight-period
  error was within 5 ps of its final value 140 ns after bias_en, which is where the first
  lock-entry measurement now starts at 100 MHz.

`make logic_smoke` passes with the cases changed as above, and lock from entry takes 42 cycles
instead of 61 from ±300 ps, 48 instead of 86 from +1000 ps and 37 instead of 47 in the cold start
at 100 MHz. `make logic_bench` gives fails = 0 and lor_periods = 3.67 (3.66 before), `make
logic_reset` x_outputs = 0, and `make cosim_smoke` lock_codes = 28, 8 fewer than the 36 of the
16-code run, as expected.

The tt loop on this branch (`python3 sim/loop.py --corner tt --out build/runs/cpu/loop_tt`,
transistors, schematic) locked at cycle 61 instead of 85 and ran 81 cycles instead of 105, with the
same band, start code and trim. The same bench on main (build/runs/cpu/base_loop_tt) gave the CI
run's figures exactly.

| Run | Cycles | Lock at | lock_cycles | dj_pp_ps | agree_pct | power_mw | blocks_cpu_s | loop_cpu_s |
|---|---|---|---|---|---|---|---|---|
| build/runs/cpu/base_loop_tt (main) | 105 | 85 | 20 | 36.29 | 8.8 | 5.231 | 199.2 | 1109.3 |
| build/runs/cpu/loop_tt | 81 | 61 | 20 | 41.02 | 13.4 | 5.237 | 224.2 | 996.4 |

The CPU seconds are from a machine that ran two to six other simulations at the same time, and the
second run had the heavier load (12.3 CPU-s a cycle against 10.6), so the cycle count is the fairer
measure of the saving: 23 % of the loop. dj_pp_ps and agree_pct moved because the step met the fine
gear's dither at another point. The largest period is the injected period of the first locked
cycle (1272.6 ps) and the smallest 1234.9 ps, in the dither at codes 83 to 86, which spans −14 to
+32 ps of error as it did on main (−7 to +39 ps). doc/notes/loop_timestep.md found 5 to 9 ps of
spread between runs that rest on another pair of codes.

## Attempt 5: cheaper block benches

- The TDC bench (benches/model_tdc.sp) searched the trim by sixteen calibration conversions. It now
  makes the logic's binary search in four (five when every trial reads low), changing the trim
  between conversions from the control block, and leaves the first calibration conversion unread:
  at ff_hot that conversion read trim 8 low where the same trim later in the run reads high. At all
  five corners every printed figure is the same as before to 0.04 ps, cal_flip_trim included, and
  the bench took 23 to 31 s of CPU instead of 40 to 44 s (copies of the CI run's tdc folders, run
  folders build/runs/cpu/exp/t2_C_new and t2_C_old, run one at a time, old and new in turn).
- The model and loop benches fitted four more codes in the band nearest each target at code 64, and
  then a further four in the band that the search keeps when it was another. At ss_hot and ss_cold
  the search keeps the band above the nearest one, so both were fitted. The bands to fit are now
  judged from the code-64 survey with the shape of band 3 at tt, which picks the kept band at all
  five corners in the CI run's surveys, for the model bench and for the loop bench's search. The
  model bench measures 19 line points instead of 27 at ss_hot and ss_cold, and the loop bench 8
  instead of 12 there. At tt, 75 MHz, bands 2 and 3 are so close in the search's comparison that
  the third band is still fitted (23 points, as before).

The model bench's figures at tt are the same with the old and new block benches on the new logic
(build/runs/cpu/modelA_tt and modelB2_tt, model), and so are their parameter files.

## Attempt 6: the line bench

benches/line_bands.sp measured every band at codes 0, 64 and 127, but its three figures use codes 0
and 127 only. It now runs 16 points instead of 24, and `make line_bands` adds code 64 back for the
band table (`--param table=1`). At tt the figures are unchanged (f_low_mhz 354.142, f_high_mhz
1170.29, overlap_pct 45.2404, `python3 sim/run.py benches/line_bands.sp --corner tt --out
build/runs/cpu/line_tt`, schematic) for 116.7 s of CPU, against 178.5 s for the whole table on the
same machine (`make line_bands CORNER=tt`, run folder build/runs/cpu/line_bands_tt), which prints the
same three figures.

## The loop at five corners

With attempts 4 to 6 together the loop bench was run once at every corner, the five at the same
time on a machine that ran four to six other simulations besides (`python3 sim/loop.py --corner C
--out build/runs/cpu/loop5_C`, transistors, schematic with estimated wire loads). Band, start code
and trim came out as in the CI run at every corner.

| Corner | Band, preset, trim | Cycles (CI run) | Lock at (CI run) | lock_cycles | dj_pp_ps (CI run) | agree_pct (CI run) | power_mw | blocks_cpu_s | loop_cpu_s | wall_s |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 4, 68, 8 | 81 (105) | 61 (85) | 20 | 41.02 (36.29) | 13.4 (8.8) | 5.237 | 220.7 | 1060.5 | 1355 |
| ss_hot | 7, 12, 12 | 76 (96) | 56 (76) | 20 | 46.26 (59.00) | 9.6 (12.7) | 3.319 | 238.4 | 907.3 | 1219 |
| ss_cold | 7, 18, 4 | 80 (98) | 60 (78) | 20 | 25.61 (28.58) | 9.1 (9.5) | 3.314 | 223.6 | 1115.9 | 1410 |
| ff_cold | 2, 57, 4 | 78 (104) | 58 (84) | 20 | 21.35 (27.53) | 8.5 (8.1) | 6.622 | 247.5 | 1129.7 | 1446 |
| ff_hot | 3, 42, 12 | 87 (111) | 67 (91) | 20 | 27.88 (61.91) | 9.3 (14.2) | 6.149 | 224.8 | 1148.8 | 1448 |

Every corner now runs 20 to 26 cycles fewer, and lock, deterministic jitter and the model's
agreement are met at all five. At ff_hot the first cycle after the step now ends 7 ps early
instead of 30 ps, so its injected period no longer sets the figure. At ss_hot the largest spread
is in the fourth locked cycle, where the fine gear still visits code 24 of its three-code dither
(ki_fine 14) with an error of −27 ps. The CPU seconds are higher than the CI run's for fewer cycles
(12.0 to 13.2 CPU-s a cycle against about 10.6), because this machine carried more load.

## Expected CI time

From the CI run of commit 0ff5f5f and the figures above, with the loop at about 11 CPU-s a cycle
under the sign-off's own load:

| Part | CI run of 0ff5f5f | Expected |
|---|---|---|
| builds and tests before the sign-off | about 80 s | about 80 s |
| line and model runs before the last loop starts | 306 s | about 200 s, the line bench at two thirds |
| loop bench at the slowest corner | 1544 s (ff_cold, 104 cycles) | about 1200 s (ff_hot, 225 s of blocks and 87 cycles) |
| faults (the model bench at five corners on two cores) | 552 s | about 450 s |
| whole | 2455 s (40 min) | about 1930 s (32 min) |

This is still over 30 minutes before the drawn TDC adds its benches. The TDC's 100 mismatch samples
and its linearity bench come after the loop rows in the locked file, so they start once the loops
run and fill the three cores that the loops leave free, which costs no wall time as long as their
sum stays under about 3 × 1000 core-seconds. The TDC's analog configuration adds its 8 minutes only
if it runs after the models configuration.

## Attempt 7: the TDC's configuration beside the models one

The top Makefile's `signoff` target now starts `signoff run signoff/tutvane_tdc.toml -j 2` beside the
models configuration, and the models configuration gained the TDC's linearity bench at five corners
(130 to 160 s each). The TDC's 100 mismatch samples were kept out of it: at 45 to 70 CPU-s a sample
they would have taken about 85 CPU-minutes, and they run in the TDC's own configuration (20 at tt) and
in `make tdc`.

In the clean-clone CI run of commit 15dc374 the lock sequence of attempt 4 ran 76 to 87 cycles a
corner, but with 554 MOSFETs in the deck (the TDC's keeper inverters and stop replica) and about ten
simulations on eight cores the loop benches took 1458 to 1686 s of wall time, against 1281 to 1544 s
before. The spec group took 1974 s and the faults 581 s, and the TDC's configuration (DRC, LVS,
extraction, 20 samples at tt in 979 s, its fault) ended inside the spec group. CI took 44 minutes
(2663 s) and 216 CPU-minutes, so the wall time is still over 30 minutes and the CPU time within 240.

## Next

- .ci/run (or the top Makefile's `signoff` target) can start `signoff run signoff/tutvane_tdc.toml`
  beside the models configuration, with two cores, instead of after it. Its DRC, LVS and extraction
  then overlap the loops' tail, where three cores are idle.
- benches/trim_search.sp, which the loop bench runs on the core before the loop, takes 82 s at tt for
  four conversions 10 ns apart at a 10 ps step. Conversions at the 3 ns cadence of the TDC bench would
  cut it to about 30 s on the critical path of every corner.
- The loop deck releases rst_n at 5.1 ns, after the first reference edge at 2 ns, so the reset
  synchroniser takes one edge more than it needs. Releasing it at 1 ns saves one cycle.
- The acquisition gear now takes 11 to 17 cycles to creep through count 4, which these runs read at
  errors of up to 120 ps (tt, ff_hot) and 230 ps (ss_hot in the CI run), at less than a code a cycle. A larger step at the edges of the bin would shorten it,
  but the gear's gain near lock sets the bandwidth, so that needs the model's transfer at every corner.
- The model bench's ring measurements at reltol 2e-4 instead of 1e-4 cost 24 % less (four jobs of
  band 4 at tt, build/runs/cpu/exp/rt_2e-4) and read 0.09 to 0.19 % low, about one code of lock code
  and 0.5 % of slope. This would shorten the fault tail by about 110 s, but it leaves the accuracy of
  doc/notes/model_line_accuracy.md, so it has not been taken.

## Attempt 8: the TDC benches and the fine gear's two-edge port

The offset bench now runs its clear in the first conversion only and restores that state in the
others (doc/notes/tdc_offset_bench.md), so the TDC's 100 mismatch samples run in the models
configuration at 10 to 15 CPU-s each. With the DAC port on two edges (doc/notes/loop_fine_settling.md)
the closed loop on the drawn TDC's extraction took 662 to 837 s of loop and 137 to 176 s of block
benches a corner, against 1001 to 1236 s and 240 to 280 s before. The clean-clone CI run of commit
31c0c9b took 23 minutes of wall time on 8 cores and 130 CPU-minutes, inside both targets, so ci_time
has left the pending list. On two cores the same work would take about 65 minutes.
In that run every bench stayed well inside its time-out: the loop took at most 1006 s of its 60
minutes, the model 174 s of 20, the line 102 s of 15, tdclin 73 s of 15 and a TDC sample 19 s of 10
minutes.

## The flow and the budget in CI

The logic's flow and the noise budget joined the models configuration. In the clean-clone CI runs of
3cc116d and a8976a9 `.ci/run` took 27.5 and 29.9 minutes of wall time on 8 cores and 156 and 169
CPU-minutes, inside both targets but with little wall time to spare. The sign-off starts its jobs in
the order of the locked rows, so the flow (logic_setup_slack) is the last to start. In a8976a9 it
waited 11.5 minutes for a slot, until the closed loops finished, then ran 13.7 minutes (821 s wall,
3542 CPU-s on eight threads), and the planted faults took 3.7 minutes after it. The loop took 385 to
533 s of loop and 83 to 104 s of block benches a corner, and the budget 230 to 300 CPU-s.

We tried the flow's global placement without its timing-driven mode (GPL_TIMING_DRIVEN=0) to cut its
150 s. Placement then took 23 s, but global routing stopped on congestion (GRT-0116), and with the
routability mode off as well the detailed router began from 7000 violations instead of 4700 and ran
longer (run folders build/flowexp_a to _c, not kept). The flow's settings stay as they are. At three
threads the same flow took 900 s of wall time and 2136 CPU-s, so the five extra threads buy little
wall time. A shorter loop bench, which lets the flow start earlier, is the lever that is left.
On two cores the whole run would take about 85 minutes.

## The 30 minutes with the flow and the budget

The next clean-clone CI run, of 95da7ca with the same benches, took 31.7 minutes and 186
CPU-minutes. Its loops took 624 to 771 CPU-s a corner against 470 to 640 in a8976a9, and the flow
again waited 14.4 minutes for a slot and then ran alone for 13 minutes. The same work takes
noticeably longer on some runs of this machine, so the 30 minutes need a margin. Three attempts
followed, each measured by one clean-clone CI run on eight cores.

| Attempt | Commit | Sign-off jobs | Flow threads | Wall time (min) | CPU (min) |
|---|---|---|---|---|---|
| 9 | 902be16 | cores + 4 | 8 | 34.3 | 231 |
| 10 | d572e35 | 5 × cores | 3 | 33.5 | 196 |
| 11 | de131c5 | 5 × cores | 8, OpenMP passive | 30.9 | 222 |
| 12 | 8d08600 | 2 × cores | 8, OpenMP passive | 28.9 | 204 |

## Attempt 9: the flow beside the loops

The sign-off took four jobs more than there are cores, so that the flow would start beside the
loops. In the run of 902be16 (the clock-gated logic) the flow started 8.3 minutes in, but with its
eight threads beside twelve simulations every run slowed down. The loops took 719 to 939 CPU-s, and
the flow 1335 s of wall time and 4509 CPU-s (1001 s and 2904 CPU-s on four threads alone,
build/flow_p4). The run passed, with the power goal met.

## Attempt 10: the flow on three threads

The flow's steps scale poorly. On the logic before the clock gates three threads took 2136 CPU-s
and eight took 3542, for 10 % less wall time alone. A small schedule model of the sign-off (each run
as measured in 95da7ca, cores shared evenly, 20 to 30 % lost to contention once the machine is over
full) gave the shortest sign-off with many jobs started at once and the flow on three threads. The
sign-off took five jobs a core, and the flow bench ran on three threads.

In the run of d572e35 the flow started 5 minutes in and its CPU fell from 4509 to 2882 s, but it ran
1519 s, and its detailed routing (2033 CPU-s, 12.3 minutes on three threads) ran on alone for 10
minutes after the loops had ended. The model had taken the flow's CPU from the logic before the
clock gates, whose routing takes about 30 % more. The drop in CPU came mostly from global
placement, 122 CPU-s on three threads here against 888 CPU-s on eight in 902be16 for the same
result. Its OpenMP threads had spun while they waited for cores.

## Attempt 11: the flow's threads sleep while they wait

The flow runs with OMP_WAIT_POLICY=PASSIVE and every core again, so that it wastes no CPU while the
simulations hold the cores and routes on all of them once they have ended. The sign-off keeps five
jobs a core. In the run of de131c5 global placement took 96 CPU-s on eight threads, the flow 1386 s
of wall time and 3191 CPU-s, and the detailed routing 2314 CPU-s at 4.3 threads. The flow and the
loops now end within three minutes of each other (the loops 24 to 27 minutes in), so no single run
holds the end. The sign-off's spec checks took 28.2 minutes and the whole run 30.9 minutes.

What is left is the work itself. Beside 40 other jobs the loops took 779 to 927 CPU-s a corner (block
benches 156 to 181 and loop 624 to 774), against 470 to 640 with one job a core in a8976a9, so
contention costs ngspice up to half its CPU, and fewer jobs leave the flow waiting. Less work would
give a wider margin: the loop bench's block benches measure again part of what the model bench
measures at the same corner, and the flow's detailed routing starts from 5264 violations.

## Attempt 12: time-outs on a smaller machine

Five jobs a core give each run a fifth of a core while the machine is full. On eight cores the loops
then took 24 to 27 minutes against their 60-minute time-out and the budget 11 to 12 against 20, and
on two cores the same share would have stretched a loop's 780 to 930 CPU-s past an hour. The
sign-off now takes two jobs a core. By the same arithmetic a loop then takes about 31 minutes and the
budget about 13 on two cores, at the cost of a later start for the flow on eight.

In the clean-clone CI run of 8d08600, with two jobs a core, the flow started 9.6 minutes in and took 1066 s of
wall time and 2809 CPU-s. The loops took 19 to 23 minutes (703 to 915 CPU-s a corner), the budget 7
to 9 minutes and the flow 18 minutes, each under half of its time-out. The sign-off's figures were
those of the earlier runs, and `.ci/run` took 28.9 minutes and 204 CPU-minutes, inside both targets
with a minute to spare.

## The TDC bench on the core's calibration path

The models configuration's tdc bench now runs each sample on the core's calibration path, two refbufs
and the DAC beside the TDC (doc/notes/tdc_trim_rail.md). In the clean-clone CI run of afce2f4 it took
4732 CPU-s for 100 samples, 47 s a sample, where the TDC alone took 24 s a sample in the same run's
own configuration, so the bench adds about 40 CPU-minutes. `.ci/run` took 62 minutes (3726 s) and
440 CPU-minutes, and the CI run of 91b7c26 before it 69 minutes and 493 CPU-minutes, so `ci_time` is
back on the pending list.

Most of the rise is not the bench. In the run of afce2f4 the flow, which nothing here changed, took
5534 CPU-s and 1967 s of wall time against 2809 and 1066 in the run of 8d08600, and the budget 587 to
711 CPU-s a corner against 230 to 300 in a8976a9. The tt loop at c8667c2, before the TDC's redraw,
and at afce2f4, each run with `make loop CORNER=tt` beside the other and nothing else (clones in
/tmp, not kept), took 1236.1 and 1232.1 CPU-s of loop and 221.2 and 232.8 s of block benches, with
dj_pp_ps 24.97 and 26.37, the CI figures of each. So the redrawn TDC costs the loop nothing, and this
machine gives the same work about 1.5 times the CPU of the run of 8d08600 even with one job a core.

In the run of afce2f4 the loops took 1374 to 1860 CPU-s a corner and ended 40 to 50 minutes into the
sign-off, against their 60-minute time-out, and the budget 15 to 17 of its 20 minutes, so on a slower
machine a time-out is near. The flow started 24 minutes in, once the 100 TDC samples had taken their
slots, and ended last. The next change is still less work: the loop bench's block benches repeat
part of the model bench's (230 to 330 CPU-s a corner in this run), and the TDC's core-path samples
hold both refbufs and the DAC for every conversion.

With the thresholds bracketed to 2 and 6 ps again, the clean-clone CI run of be77075 (shared/ beside
the clone, as CI has it) took 64 minutes (3825 s) and 459 CPU-minutes. The tdc bench took 5729
CPU-s, 57 s a sample against 19 s for the TDC alone, about 63 CPU-minutes more than 100 samples of the
TDC alone. The loops took 1433 to 1922 CPU-s a corner and ended 43 to 51 minutes in, the budget 948
to 1148 s of wall time (19.1 of its 20 minutes at ff_cold) and the flow 2000 s and 5464 CPU-s. Every
figure outside the tdc bench was that of afce2f4.


With the DAC's spill amplifier (doc/notes/dac_carry.md), the clean-clone CI run of 430836a failed on
two time-outs. It ran while `make tuning` took one more core for its first 40 minutes. The ff_hot
loop had not finished after its 60 minutes, and the ss_cold and ff_cold loops ended 3597 and 3558 s
in, with 2086 and 2067 CPU-s (the tt and ss_hot loops 1815 and 1549). The budget at ff_cold had not
finished after its 20 minutes. `.ci/run` took 71 minutes (4309 s) and 477 CPU-minutes, and the TDC's
own configuration passed. The DAC adds eight MOSFETs (665 in the loop deck). In the two loop_carry
runs at ss_cold, side by side, the DAC before and after took 1759 and 1801 CPU-s of loop, so the
amplifier costs the loop about 2 %.

A second clean-clone CI run of 430836a, with nothing else on the machine, failed the same way: the
ss_cold, ff_cold and ff_hot loops had not finished after 60 minutes, while tt and ss_hot took 1939
and 1649 CPU-s and ended 3409 and 3074 s in. `.ci/run` took 80 minutes (4829 s) and 483
CPU-minutes. The DAC's spill amplifier therefore does not fit the loops' time-out on this machine,
and this DAC cannot land until the loop bench costs less or the amplifier's nodes are made cheaper
to simulate.

## The budget side by side, and three jobs for two cores

A third clean-clone CI run, of 3ae55eb, ended with the loops 2743 to 3366 s into their 60 minutes
(1483 to 1995 CPU-s a corner) but failed on the budget at tt, which had not finished after its 20
minutes. The five budgets ran beside the five loops and the flow, about 800 CPU-s each at two thirds
of a core, and ended 1158 to 1200 s in where they ended at all. `.ci/run` took 70 minutes (4188 s)
and 499 CPU-minutes.

Cause: with two jobs a core the sign-off keeps about 16 simulations on eight cores, so each run gets
half a core while the machine is full, and the budget, the loops and the flow all met there. The
budget's runs are a chain, though only the free cycle is needed by its two kick runs and by the
injected edge's three runs.

Fix: budget.py runs the two kick runs and the edge's chain at once, three ngspice runs at most, each
on one thread, and the ring's noise after the kicks. Its longest path is then about 55 % of its CPU
(`make budget CORNER=ss_hot`, alone on the machine: 448 CPU-s in 244 s, with rj_ps = 6.924 as in the
CI run). sim/run.py's simulate() took each run's CPU from os.times() of all children, which also
counts a run of another thread that ended meanwhile; it now reads the run's own rusage from wait4,
with a test of two equal runs side by side. The models sign-off takes three jobs for two cores (12 on
eight) instead of two a core.

The clean-clone CI run of 2ea0962 passed: `.ci/run` took 74 minutes (4466 s) and 526 CPU-minutes.
The loops took 1601 to 2123 CPU-s a corner and ended 2694 to 3231 s after their start, against 3600,
the budgets 849 to 947 s of their 1200, and the flow 1831 s of wall time and 5299 CPU-s. The tdc
bench took 7194 CPU-s for its 100 samples, 72 s a sample. Three of the loops started four to five
minutes after the other two, when the first of the model and line runs had freed their slots. While
the budgets ran (three processes each) the loops had about 0.4 of a core, and the loop at ff_hot,
the slowest, kept about six minutes of its time-out. The loops stay the runs nearest a time-out.
