# Loop bench at the corners

These are the runs of the loop bench (`python3 sim/loop.py --corner C`, transistors, schematic with
estimated wire loads) at each corner, with the blocks and logic merged at the time of each attempt.
They continue the attempts of doc/notes/loop_corners.md. Every run starts about 300 ps slow from the
band, code and trim of the block measurements, writes skip_cal, and takes a 300 ps reference step 8
cycles after lock.

## Attempt 2: second logic, line with the new DAC reference

The logic declares lock after its fine gear has settled, the DAC reference resistor is partly an NMOS
in triode, and the refbuf, TDC and div8 are those of the first loop.

| Corner | Run folder | Band, preset, trim | start_error_ps | lock_cycles | dj_pp_ps | agree_pct | power_mw | blocks_cpu_s | loop_cpu_s |
|---|---|---|---|---|---|---|---|---|---|
| tt | build/runs/loopbench/tt2 | 5, 26, 8 | 321.4 | 20 | 42.97 | 12.2 | 2.846 | 261.9 | 1165.3 |
| tt, 75 MHz | build/runs/loopbench/tt_75 | 3, 31, 8 | 345.3 | 20 | 56.98 | 18.6 | 2.590 | 261.6 | 1144.9 |
| ss_hot | build/runs/loopbench/ss_hot | 7, 4, 11 | not measured | 0 | | | | 421.6 | 1658.5 |
| ff_hot | build/runs/loopbench/ff_hot | 3, 58, 10 | 300.5 | 20 | 60.06 | 16.4 | 3.863 | 354.8 | 1543.6 |

At ff_hot the loop locks at cycle 93, and opening the gate moves the error at code 71 from +27 ps to
+62 ps. The injected periods of cycles 94 and 95 are then 1201 and 1202 ps, which set the 60.06 ps
against a limit of 60. After the fine gear has moved the code to 74, the spread is 6 ps. At tt the same
step at the gate's opening sets 42.97 ps (doc/notes/loop_jitter.md).

At ss_hot the ring did not run for the first 15 reference cycles after bias_en, then sped up from
2030 to 1290 ps a period over cycles 16 to 21, so it was still settling when lock entry began at cycle
20. The four free cycles before injection hold 11 ring edges, so no start error was measured. In
acquisition the count stayed at 4 while the error grew from +28 to +221 ps, so the code swung between
about 13 and 23 for the rest of the 128 cycles and the fine gear never settled. A DAC that starts this slowly at ss_hot and a centre tap that wide are both outside the loop
bench, and the next attempt took the merged refbuf, div8 and line.

## Attempt 3: refbuf, div8 and line merged

With the select window opened one gate sooner and closed sooner, the injection flop's keeper, and the
line's weighted band capacitors, every corner locks. The logic's acquisition presets (ki_acq 5, one
mantissa a band) are still in use. The figures below are measure.py of this note's commit on each run's
table. ff_cold ran to the bound of 128 cycles then in force, with 8 cycles after the step, so it has no
agreement figure.

| Corner | Run folder | Band, preset, trim | start_error_ps | Lock at cycle | lock_cycles | dj_pp_ps | agree_pct | power_mw | blocks_cpu_s | loop_cpu_s |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | build/runs/loopbench/tt3 | 4, 54, 7 | 342.0 | 113 | 20 | 57.21 | 8.9 | 3.029 | 210.6 | 1218.7 |
| ss_hot | build/runs/loopbench/ss_hot2 | 7, 7, 11 | not measured | 73 | 20 | 68.35 | 10.1 | 2.129 | 460.0 | 1251.2 |
| ss_cold | build/runs/loopbench/ss_cold | 6, 62, 5 | 415.1 | 105 | 20 | 42.13 | 4.0 | 2.311 | 444.9 | 1920.3 |
| ff_cold | build/runs/loopbench/ff_cold | 2, 45, 4 | 283.0 | 110 | 18 | 30.20 | | 3.807 | 252.0 | 1182.2 |
| ff_cold, again | build/runs/loopbench/ff_cold2 | 2, 45, 4 | 284.3 | 91 | 20 | 30.44 | 22.7 | 3.809 | 277.3 | 1138.6 |

Opening the clock gate slows the ring at every corner, by about +35 ps of eight-period error at tt, +50
ps at ss_hot, +35 to +50 ps at ss_cold and +27 ps at ff_cold at an unchanged code, and the fine gear
takes 5 to 10 cycles to follow. At ss_hot this sets the 68.35 ps (injected periods of 1204 to 1206 ps in
cycles 74 and 75). At tt the largest period, 1277 ps, is the cycle in which the code moves from 71 to 72,
and the gate's transient gives the smallest, 1220 ps.

The ring starts 90 to 130 ns after bias_en and is still settling when lock entry begins at cycle 20 (at
tt the free error falls from 444 to 308 ps over cycles 11 to 19, at ss_cold from 659 to 318 ps over
cycles 14 to 19). The start error taken over the four cycles before injection is therefore larger than
the preset's own, 415 ps at ss_cold for a code that the core check put at 300 ps. At ss_hot only 13
ring edges fall in those four cycles.

At ff_cold injection came on only at cycle 42, not 20, while the code held dac_preset and the ring ran
free over cycles 19 to 41. That matches a loss of reference flagged near the end of the bias step,
then eight cycles of reference and a second bias step. The deck did not yet write out the status
register. The same corner run again with it, and with the bound at 144 cycles, went from bias to lock
entry at cycle 19 and never flagged lor, so the first run's delay is not explained.

At ff_cold agree_pct misses at 22.7 %. The cycle after the step runs 31 ps fast against a settled
error of about +22 ps, so the response there is −53 ps where the model gives +16 ps. The select window
(the sel node) shows why. In the locked cycles before the step it closes 175 ps after the ring's own
edge at ff_cold and 226 ps after at tt, so the reference that comes 300 ps late arrives after the
window has closed (103 ps after at ff_cold, 59 ps at tt). The multiplexer then lets the held ring edge
through as the window closes, 60 ps before the reference at ff_cold and 16 ps at tt, and the ring
restarts from there, so the step is not injected on its first edge. At ss_cold the window closes 300 ps after the ring's edge
and the late reference is injected. The model injects every step edge.

Lock comes late with the presets, because the count sits at 4 (or 5) while the error is anywhere
within a tap of the threshold, and the acquisition gear then moves a quarter code a cycle. At tt the
error crept from +150 to +20 ps over cycles 46 to 78 at 4 to 5 ps a cycle. The loop bench therefore
runs 125 to 133 cycles at tt, ss_cold and ff_cold.

## Attempt 4: gains from the counted slope

The loop bench now writes ki_fine and the band's mantissa as the logic's slope count would set them
(model.slope_gains on the block benches' band table), with the line, logic and model of the merged
main and the refbuf and div8 of attempt 3. Transistors, schematic with estimated wire loads,
`python3 sim/loop.py --corner C --out build/runs/loop/s1_C`.

| Corner | Band, preset, trim | Gains (scale, ki_fine, acquisition gain) | Lock at cycle | lock_cycles | dj_pp_ps | agree_pct | power_mw | blocks_cpu_s | loop_cpu_s |
|---|---|---|---|---|---|---|---|---|---|
| tt | 4, 55, 5 | 7, 14, 0.187 | 81 | 20 | 67.60 | 11.3 | 3.058 | 174.5 | 1010.8 |
| ss_hot | 7, 7, 9 | 8, 11, 0.212 | 73 | 0 | | | | 195.2 | 838.8 |
| ff_hot | 3, 39, 9 | 4, 10, 0.205 | 102 | 20 | 52.64 | 49.1 | 3.765 | 168.2 | 1230.4 |

At tt the fine gear dithered on codes 69 and 70 with errors of +8 to +27 ps before lock. Once the
gate opened at cycle 81 the error rose to +64 ps at the same codes, and cycles 82 to 85 spread 37 to
47 ps. dj_pp_ps is set there, as in attempt 3, by the open gate's load on the ring. At ff_hot the
same happens (+39 to +73 ps in cycles 103 to 106), and the 300 ps step arrived after the select window
had closed, so the response was −356, −161 and −50 ps in the three cycles after it against the
model's single-cycle answer, which sets the 49.1 %.

At ss_hot the loop locked in band 7 at codes 15 and 16, and at a held code the error kept drifting
for five cycles or more (code 15 from cycle 66 to 72: −13.6, 33.7, 65.1, 78.6, 81.7, 82.1 ps). The
ring's frequency therefore settles over 30 to 50 ns after a code change at this corner and code,
which adds a pole to a loop that expects the change within one cycle, and the fine gear swung by
about 100 ps. After lock the error reached 133 ps, and lock was lost with the code drifting up to 19
by the end of the run. The DAC's settling at low codes is the cause under work in
doc/notes/dac_settling.md.

## Attempt 7: every block merged

The loop bench now searches the trim on the core's calibration path (benches/trim_search.sp at the
lock code) instead of taking the TDC bench's, and the blocks are those of main with cgate's own input
stage and reset clear (doc/notes/cgate_ring_load.md), refbuf's late-reference hold
(doc/notes/refbuf_late_reference.md) and the DAC with its gain-of-four mirrors
(doc/notes/dac_settling.md). Transistors, schematic with estimated wire loads,
`python3 sim/loop.py --corner C --out build/runs/loop/f_C`, run on a machine with about twelve
simulations at once.

| Corner | Band, preset, trim (TDC bench's) | Lock at cycle | lock_cycles | dj_pp_ps | agree_pct | power_mw | blocks_cpu_s | loop_cpu_s |
|---|---|---|---|---|---|---|---|---|
| tt | 4, 68, 8 (5) | 85 | 20 | 36.29 | 8.8 | 5.231 | 243.9 | 1105.1 |
| ss_hot | 7, 12, 12 (9) | 76 | 20 | 59.00 | 12.7 | 3.317 | 316.9 | 922.6 |
| ss_cold | 7, 18, 4 (3) | 78 | 20 | 28.58 | 9.5 | 3.313 | 282.1 | 1128.2 |
| ff_cold | 2, 57, 4 (2) | 84 | 20 | 27.53 | 8.1 | 6.624 | 271.1 | 1155.0 |
| ff_hot | 3, 42, 12 (8) | 91 | 20 | 61.91 | 14.2 | 6.150 | 270.5 | 1139.8 |

Lock and the model's agreement are met at every corner, and deterministic jitter at four. The open
gate no longer moves the error, and the late step is injected on its first edge everywhere.

At ss_hot the 59.00 ps comes from the lock hand-over. The fine gear dithered over codes 22 to 24
with errors of −22 to +26 ps before lock (ki_fine 11, so three codes count as settled), and the
cycle after lock ran 32 ps fast with an injected period of 1290.2 ps, against 1231 ps in the
shortest cycle after the step.

At ff_hot the 61.91 ps comes from the step. The first cycle after the 300 ps step ends 29.7 ps
early, which the bench counts as settled, since it lies within 10 % of the step of the range the
error keeps later, and its injected period of 1290.4 ps is then part of the locked window. The
shortest period is 1228.5 ps, in a cycle of the dither at codes 51 to 53 where the error reaches
45 ps. Without that one cycle the spread is 39.1 ps.

The power at tt rose from 3.1 mW (attempt 4) to 5.2 mW with these blocks. The DAC's new mirrors
draw about 0.9 mA at ss_hot (doc/notes/dac_settling.md), and the split between blocks was not
measured. It stays inside 11 mW at every corner.

## Attempt 8: the shorter lock sequence

With the logic of doc/notes/loop_bench_cpu.md (attempt 4: lock entry at three acquisition steps a
frame, an 8-code lock run handing over with the fraction at one half, a 12-cycle bias step) and the
blocks of attempt 7, every corner locks 20 to 26 cycles sooner, and deterministic jitter is met at
all five, 21.35 to 46.26 ps (`python3 sim/loop.py --corner C --out build/runs/cpu/loop5_C`,
transistors, schematic with estimated wire loads; the table is in that note). At ff_hot the first
cycle after the 300 ps step now ends 7 ps early, so its injected period no longer sets the figure
(27.88 ps against 61.91 ps). At ss_hot the cycle after lock no longer runs 32 ps fast, and the
figure is set in the fourth locked cycle, where the three-code dither visits code 24 at −27 ps
(46.26 ps against 59.00 ps). The stretch limit of 40 ps is met at ss_cold, ff_cold and ff_hot.

## The drawn TDC and its keeper

The TDC's flop keeper is now switched by an inverter on y (doc/notes/tdc_flop_keeper.md), its stop
delay is built from replica taps with a MOS capacitor (doc/notes/tdc_stop_load.md), and it is drawn
(layout/tdc.py). The loop bench was run at the five corners on both
netlists, each through the sign-off command (`signoff sim signoff/tutvane.toml loop --corner
tt,ss_hot,ss_cold,ff_cold,ff_hot -j 5`), with about twelve simulations on the machine's eight cores.

| Corner | Trim found, extracted (schematic) | Lock at cycle | lock_cycles | dj_pp_ps | agree_pct | loop CPU (s) |
|---|---|---|---|---|---|---|
| tt | 2 (8) | 67 (61) | 20 (20) | 27.98 (29.23) | 9.1 (9.1) | 1424 (1156) |
| ss_hot | 1 (9) | 58 (56) | 20 (20) | 39.08 (35.52) | 18.3 (9.7) | 1153 (971) |
| ss_cold | 0 (3) | 62 (59) | 20 (20) | 52.70 (25.08) | 10.1 (9.3) | 1480 (1237) |
| ff_cold | 3 (9) | 64 (58) | 20 (20) | 20.75 (21.49) | 8.6 (8.5) | 1497 (1243) |
| ff_hot | 11 (15) | 73 (67) | 20 (20) | 27.75 (27.83) | 9.1 (9.3) | 1486 (1237) |

The extracted run is in the folders
build/runs/integ/loop_x/spec/loop/C, the schematic one (with the 1 fF wire estimates still in
blocks/tdc.spice) in build/runs/fallback/loop_s/spec/loop/C.

Every row of the loop is met on the extraction. The slower extracted taps lower the acquisition gain,
so lock comes 2 to 6 cycles later (3 to 6 more loop cycles). The trim, however, ends on its bottom rail at ss_cold, where the
logic's own search would declare cal_fail; the bench writes the searched code through skip_cal, so the
ss_cold loop runs with the centre threshold beyond the trim's reach, and its 52.70 ps carries that
static error. The model's agreement at ss_hot (18.3 %) is close to its 20 % limit for the same reason:
the model takes a centred threshold. Both follow from the extracted TDC's trim spread, which
signoff/pending lists (tdc_trim_spread).
The model bench and the linearity bench were then run on the same extraction
(`signoff sim signoff/tutvane.toml model` and `tdclin` at the five corners, run folders
build/runs/integ/model_x and tdclin_x). The model's cold starts fail at tt, ss_hot and ss_cold
(fails = 8 at each), because the TDC bench's trim search on the extraction flips at code 1 at tt and 0
at the two slow corners, so the logic's search ends on its rail and declares cal_fail. The linearity
sweep finds no q0 threshold at ss_hot and ss_cold within its skews, since the extracted taps are 255 and
269 ps there. On the schematic with its wire estimates the same benches give fails = 0 and a step of 82
to 166 ps at every corner (build/runs/fallback/model_s). The models configuration therefore keeps
simulating the schematic until the extracted TDC is retrimmed, and the drawn TDC is judged in its own
configuration (signoff/tutvane_tdc.toml), whose LVS waits for the wire estimates to leave the
schematic (signoff/pending).
