# TDC offset and linearity benches

## Offset over mismatch

benches/tdc_offset.sp holds the TDC with one of two front ends, which sim/tdc.py copies in as
front.spice. On the core's calibration path (tdc_offset_core.spice, the models configuration) two
refbufs in calibration bring the start and the stop from two reference sources, and the DAC at the
corner's lock code biases the taps (doc/notes/tdc_trim_rail.md). The TDC alone
(tdc_offset_alone.spice, `--alone`, the drawn block's own configuration) has its taps biased by a
diode pair at the corner's lock current and start and stop through 50 ohm and buf_4. Trim bits pass
inv_1 as in the core, and the skew is taken between the two ref nodes on the core's path and at the
TDC's ports alone. One run is one mismatch sample, and every conversion in it is a short transient after alterparam and
reset, or after alter, which keep the run's mismatch. The first conversion starts from the operating
point. A stop alone clears every flop, then the start comes at 4 ns and the stop a set skew later.
The flops are read 5 ns after the stop, as the logic reads them.

Every later conversion starts from the state the clear leaves 3.7 ns into the first one. By then
what the clear has left away from the operating point lies almost all on the tap bias lines, still
settling from its kick, and on the floating nodes b and qb of every flop. The deck keeps those 20
voltages and forces them with .ic in each later operating point, with the start and stop 3.7 ns
earlier and the clear beyond the end of the transient. The rest of the circuit settles around them,
and the thresholds come out within 0.14 ps of those with a clear in every conversion (attempt 10
below). The clear never moves tap5, so one state serves every trim code. Once the circuit holds that
state, a conversion changes only the stop edge and the trim bits, and alter sets them without a new
parse. A stop more than about 0.1 ns ahead of the start would come before the restored start of
time, so such a conversion runs its own clear. The extraction names these nodes xtdc.xflop4_b and so
on, and sim/tdc.py renames them to xtdc.xflop4.b for the schematic. A netlist with neither fails the
run.

The run makes three searches:

| Search | Trim code | Conversions | Result |
|---|---|---|---|
| trim search (1) | 8, then MSB first | 4, one at zero skew a bit | trim_code |
| q4 after trim (2) | the code found | 2 to 4, 6 from a rail | threshold_trim_ps, to 2 ps |
| q4 before trim (0) | 8 | 1 to 4, with a first conversion that is no trial | threshold_raw_ps, to 6 ps |

A threshold is the start-to-stop time at the ports (positive: the stop later) at which the flop
turns to one, so zero error is a skew of zero. The centre flop turns when its first stage x starts
to fall a setup time after its clock. Every conversion measures the delay from start to x falling
through 0.7 vdd less the delay from stop to the flops' clock at mid-rail. The q4 threshold is that
delay plus the setup, and the setup is the same at every trim code within about 1 ps, because x
already carries the slower tap5 edge of a higher code. Taken at tap5's mid-rail crossing instead,
the setup grew by 1.6 to 3.6 ps a code at tt, ss_hot and ss_cold on the extraction. So every reading
bounds the setup from one side, and the bounds with a 2 ps margin give a window for the threshold at
any code. The fall of x moves by about 0.3 ps for each ps of skew, because the clock cuts off the
pull-up of x, so the estimate is good near the threshold only, and the window follows the latest
conversion at its code. The window only chooses where to look. One that is open on one side is
stepped out from the other, twice as far each time, which starts at 8 ps when the trim search ended
on code 0 or 15. A narrow window is closed by one conversion just inside it from the side that a
reading confirms, and a wide one is halved. sim/tdc.py takes each threshold between the largest skew
reading zero and the smallest reading one among the conversions at that code alone.

The first conversion (code 8) comes before the two input buffers are known, so it lands 9 to 18 ps
from zero skew. It counts as the first trim trial when its reading would hold at zero as well (a
zero at a positive skew, a one at a negative one). Otherwise it is kept as a raw point and the trial
is repeated at zero. sim/tdc.py checks the same rule, replays the trim search, and prints
offset_raw_ps and offset_trim_ps as absolute values, with trim_code, tap_ps and trim_bracket_ps.
tap_ps is the delay of cell 6 (tap5 to tap6 at mid-rail) at the trim code found, averaged over the
conversions at that code. It is not the q4 to q5 threshold spacing that the bench printed before,
which also holds the two flops' setup difference (11 to 28 ps more at tt and ss_hot on the
extraction, because tap5 carries the trim load). A reading more than 3 ps on the wrong side of a
threshold, a flop that never turns, a missing tap delay or a garbled line fails the run. `make tdc
CORNER=c` runs the 20 samples of the sign-off row at one corner.

The lock currents come from `make tdc_lock_current CORNER=c`, the DAC's replica at the 100 MHz lock
code of sim/model.py: 40.5, 21.8, 24.0, 50.2 and 41.3 µA at tt, ss_hot, ss_cold, ff_cold and ff_hot.

### Tolerances

The flops decide within a few picoseconds, and the simulator's tolerances moved the q4 threshold far
more than that. At tt on the nominal schematic, with the clearing stop first:

| Options | q4 threshold at code 8 (ps) | CPU for 8 conversions (s) |
|---|---|---|
| trap, 1 ps steps, trtol=1, reltol=1e-4 (reference) | 12.53 | 234 |
| trap, trtol=1, reltol=1e-4 (kept) | 12.47 | 31 |
| trap, trtol=1, reltol=3e-4 | 11.61 | 24 |
| trap, reltol=1e-4 | 9.39 | 17 |
| trap, trtol=1 | 5.6 | 14 |

The CPU figures are from a machine running about seven simulations at once. Before the clearing stop
was added the result also depended on what the flop had read before, which the keeper carried into
the next decision (doc/notes/tdc_flop_keeper.md).

## CPU of the offset bench

The row wants 20 samples at five corners in the models configuration, and CI had 24 CPU-minutes
left for them, which is about 15 CPU-s a sample. The bench with 22 conversions took 73 to 90 CPU-s
a sample on the extraction at tt (`signoff sim signoff/tutvane_tdc.toml tdc --corner tt --samples 5`,
build/runs/tdccpu/old_tt) and 63 s at ss_hot, where four of five samples gave no figure because
q5 turned more than 296 ps after q4, beyond its bracket (build/runs/tdccpu/old_ss_hot). These CPU figures, like those below, are from a machine running
five to eight simulations at once.

One conversion on the extraction (tt sample 2) takes 462 timepoints and 1629 iterations. About 180
of the timepoints fall in the clearing stop and 150 in the conversion itself, while the 0.5 ns
before the start holds 7 and the 5 ns before the read about 20. Quiet time is cheap, so moving the
start or the read earlier would save little. The attempts, all on the extraction with tt sample 2
unless named (run folder build/runs/tdccpu/exp):

Attempt 1, KLU in place of the default sparse solver: the same 462 timepoints and 1629
iterations, and 3.7 instead of 4.4 s of analysis for one conversion. Kept.

Attempt 2, looser time-step control. With trtol=2 the six-step search around the raw threshold
took 20.4 instead of 22.8 CPU-s, and the threshold moved from between 20.49 and 21.27 ps to between
19.92 and 20.68 ps. With trtol=4 it took 16.6 s and moved to between 21.09 and 21.80 ps. Loosening
only the Newton tolerance (reltol=1e-3 with trtol=0.1, the same local error bound) saved nothing.
Not kept.

Attempt 3, no clearing stop and the start at 0.6 ns: 2.3 instead of 3.8 CPU-s a conversion, but
the raw threshold moved from between 20.29 and 22.07 ps to between 12.52 and 14.25 ps and the trim
code from 4 to 5. The state that the clearing evaluation leaves behind is not the operating
point's, so the clear stays.

Attempt 4, smooth tanh edges on the two sources in place of the PWL corners, to take away the
breakpoints: 478 timepoints and 1720 iterations for one conversion against 462 and 1629. Not kept.

Attempt 5, the brackets from the measured delay described above, with the q5 search replaced by
the cell 6 delay and KLU. Kept. Both decks ran the same five seeds on the extraction
(`signoff sim signoff/tutvane_tdc.toml tdc --corner C --samples 5`, run folders
build/runs/tdccpu/old_C and build/runs/tdccpu/new_C). Each threshold is given in ps with the
largest skew that read zero and the smallest that read one at its code:

| tt | Raw before | Raw now | Trimmed before | Trimmed now | Codes | tap_ps before, now | Conversions | CPU-s before, now |
|---|---|---|---|---|---|---|---|---|
| 1 | 17.60 (15.3, 19.8) | 17.25 (16.1, 18.4) | -4.99 (-6.0, -4.0) | -5.54 (-6.0, -5.1) | 4, 4 | 169.91, 180.94 | 22, 9 | 76.7, 35.4 |
| 2 | 22.08 (19.8, 24.4) | 20.84 (19.4, 22.3) | -3.07 (-4.1, -2.1) | -3.04 (-4.0, -2.0) | 4, 4 | 202.15, 201.58 | 22, 8 | 76.8, 33.4 |
| 3 | 74.00 (72.1, 75.9) | 73.40 (71.8, 75.0) | 18.92 (18.1, 19.8) | 19.55 (18.7, 20.4) | 0, 0 | 194.05, 201.75 | 22, 14 | 72.7, 60.6 |
| 4 | 78.42 (75.9, 81.0) | 79.79 (78.5, 81.1) | 29.17 (28.3, 30.1) | 28.86 (28.3, 29.4) | 0, 0 | 217.87, 211.02 | 22, 14 | 73.2, 57.8 |
| 5 | -13.84 (-15.6, -12.1) | -12.72 (-14.3, -11.1) | -0.95 (-1.9, 0.0) | -0.54 (-1.1, 0.0) | 10, 10 | 209.94, 201.81 | 22, 10 | 90.0, 39.9 |

| ss_hot | Raw before | Raw now | Trimmed before | Trimmed now | Codes | tap_ps before, now | Conversions | CPU-s before, now |
|---|---|---|---|---|---|---|---|---|
| 1 | 26.00 (24.0, 28.0) | 23.91 (22.3, 25.5) | -3.10 (-4.2, -2.0) | -3.49 (-4.1, -2.9) | 5, 5 | 250.18, 278.59 | 22, 10 | 63.4, 35.3 |
| 2 | 37.57 (35.9, 39.2) | 38.06 (36.5, 39.6) | -5.05 (-6.0, -4.1) | -4.94 (-5.7, -4.2) | 4, 4 | failed, 313.50 | 22, 12 | -, 45.6 |
| 3 | 127.01 (123.8, 130.2) | 124.94 (123.5, 126.3) | 114.42 (30.1, 198.7) | 37.85 (37.3, 38.4) | 0, 0 | failed, 311.48 | 22, 17 | -, 66.4 |
| 4 | 134.37 (132.3, 136.4) | 135.16 (133.7, 136.6) | 114.64 (30.1, 199.2) | 48.15 (47.4, 48.9) | 0, 0 | failed, 326.89 | 22, 18 | -, 67.7 |
| 5 | -32.79 (-35.5, -30.1) | -32.04 (-33.7, -30.4) | -9.17 (-10.2, -8.2) | -8.42 (-9.2, -7.7) | 10, 10 | failed, 316.64 | 22, 10 | -, 35.9 |

Every trim code is the same. The trimmed thresholds agree within 0.8 ps wherever the old bench
resolved them. In ss_hot samples 3 and 4 the old ±32 ps bracket could not reach a threshold
beyond the rail, and its midpoint (114 ps) was no measurement. The raw thresholds differ by up to
2.1 ps, which is the old bench's own 4 ps step, and every pair of brackets overlaps. tap_ps now
reads cell 6 itself, while the old figure held the q4 to q5 setup difference and failed at ss_hot
wherever the tap exceeded its bracket. A sample off the rails now takes 8 to 12 conversions and
33 to 46 CPU-s against 63 to 90 s before, about half. On a rail it takes 14 to 18 conversions and
58 to 68 s, because one side of the setup stays open until the search steps out to it.

The new deck alone also ran two samples each at ff_cold (8 conversions, 32 to 34 CPU-s), at
ff_hot (10 and 11, 36 to 40 s) and on the schematic at tt with `--schematic` (10 and 11, 27 to
28 s), with the run folders build/runs/tdccpu/new_ff_cold, new_ff_hot and new_schematic_tt.

Attempt 6, on the retrimmed extraction (a4) with the start at 4 ns: no clearing stop, and the held
node qb of every flop set high by `.ic`, which is the state the clear leaves there. One seed at tt
(`python3 sim/tdc.py offset --corner tt --seed 3`) took 34.3 instead of 55.5 CPU-s, but the raw
threshold moved from 13.97 to 7.97 ps and the trim code from 4 to 5 (run folders
build/runs/integ2/cmp_old_s3 and build/runs/scratch/cmp_new_s3). So the clear leaves more behind
than qb, probably the kick on the tap bias lines, which settle with a time constant near 1 ns on
the four-unit control pairs. Not kept.

In the first run of 100 samples at five corners on the retrimmed extraction, three samples at ss_cold
stopped with the second trial at +0.6 ps reading one, which says nothing about zero skew, because the buffers' delay differed a little from the
conversion before, which the correction assumes. The deck now repeats any trial that misses zero
on the wrong side by more than 0.5 ps, as it did only for the first, at most three times
(tests/cases/tdc_offset_repeated_later_trial.log).

With the clearing stop in every transient, the four trim trials and two readings for each
threshold, a sample needed at least eight conversions of about 3.5 CPU-s each on this machine, and
the 100 samples of CI about 100 CPU-minutes.

The attempts below ran on the drawn TDC's extraction (build/extracted/tdc.spice), with run folders
under build/runs/tdccpu2. There a conversion of tt sample 2 takes 376 accepted timepoints and 110
rejected ones (probe_tt_s2). Of the accepted ones 15 come before the clear, 191 in the clear (0.3 to
2.5 ns), where the slow stop path holds the flops' clock high for 1.4 ns and every flop evaluates
and precharges, 10 in the wait before the start, 139 from the start to 5.5 ns, when the line has
finished, and 20 up to the read. The reset before each transient cost about 0.2 of the 1.4 to 1.6
CPU-s of a conversion. The CPU figures are from a machine running three to six simulations at once,
and they moved by up to a factor of 2.4 between runs of the same deck. Each comparison below
therefore ran the two decks side by side.

Attempt 7, alter in place of alterparam and reset. Setting the stop's PWL and the trim sources with
alter gives the same readings, skews and delays to the last printed digit. With a clear in every
conversion, though, each transient's analysis grew by about as much as the reset saved, and six
conversions took 9.1 against 9.3 CPU-s (c1 and c0). Kept for the restored conversions of attempt 10,
where it saves the reset. One conversion with its clear and eight restored ones took 7.6 and 8.0
against 9.1 and 9.0 CPU-s (altr1_1, altr1_2 against altr0_1, altr0_2).

Attempt 8, looser tolerances for the clear alone. The transient was paused at 3.7 ns with `stop
when`, and the options were tightened before `resume`. Pausing and resuming alone changed no
reading, but the running analysis keeps the options it started with, so with trtol=7 and reltol=1e-3
up to the pause the conversion ran loose too, and its delay moved from 10.40 to -11.94 ps (loose0,
loose1, loose2). Not kept.

Attempt 9, other numerics. Gear integration at the same tolerances took 519 accepted timepoints
against 384 with trap (gear0 against alter0_c). Device bypass saved 8 of 1802 iterations, moved the
delay by 0.08 ps and no CPU beyond the machine's noise (bypass1 against alter1_b). Neither kept.

Attempt 10, the clear's state restored. Attempts 3 and 6 showed that the clear leaves behind more
than the flops' qb. At 3.7 ns into a conversion the nodes furthest from their operating point are
the flops' b (0.3 V above it, charging slowly through XB2), their qb (up to 0.19 V above it and
above vdd, from the clock's coupling) and the tap bias lines (0.8 and 1.3 mV above it, still
settling from the clear's kick). The flops' other nodes are within 0.7 mV of it and the rest of the
circuit within 30 µV. Forcing these 20 voltages with .ic in the operating point of a transient that
starts 3.7 ns later reproduced the conversion's skew and delay within 0.015 ps, where forcing the
bias lines alone left them 0.06 and 0.08 ps off (restore_sel, restore_all, restore_2, one conversion
of tt sample 2). The table gives the bench's thresholds found by bisection to about 0.1 ps, with
every conversion running its own clear or restored, where the restored conversions at the trim code
found start from the state at code 8 (bis_*, prototype decks of the same netlist):

| Corner, sample | Code | With its own clear (ps) | Restored (ps) |
|---|---|---|---|
| tt 2 | 8 | 25.133 to 25.338 | 25.133 to 25.338 |
| tt 2 | 3 | −2.319 to −2.200 | −2.319 to −2.200 |
| ss_hot 2 | 2 | −1.202 to −1.094 | −1.203 to −1.094 |
| ss_cold 2 | 8 | 77.494 to 77.602 | 77.454 to 77.530 |
| ss_cold 2 | 1 | −3.791 to −3.683 | −3.655 to −3.586 |
| ff_cold 3 | 8 | 1.452 to 1.541 | 1.451 to 1.541 |
| ff_cold 3 | 5 | −5.817 to −5.719 | −5.817 to −5.719 |
| ff_hot 1 | 8 | −21.605 to −21.477 | −21.474 to −21.368 |
| ff_hot 1 | 10 | −5.524 to −5.452 | −5.471 to −5.374 |

The largest difference, 0.14 ps, is the time-step accuracy of these tolerances, since the same
ff_hot bisection with its own clear and 100 ps in place of 200 ps as the largest step gave −21.529
to −21.475 ps (bisfull100_ff_hot_s1). Forcing all seven nodes of every flop, 65 voltages, gave the
same restored thresholds at ff_hot and ss_cold (bis65_ff_hot_s1, bis65_ss_cold_s2). A restored
conversion takes about 190 accepted timepoints against about 390. Kept, with the first conversion
the only one that runs the clear.

Attempt 11, brackets from the centre flop's first stage, and the raw threshold to 6 ps. With the old
deck printing more crossings (dly_*, dlx_*, dll_*, dlh_* at tt, ss_hot, ss_cold, ff_cold and ff_hot,
samples 1 to 3), the setup measured from tap5's mid-rail crossing grew by 1.6 to 3.6 ps a code at
tt, ss_hot and ss_cold, which is why the raw search often started wrong and took 5 to 7 conversions
at ss_hot and ss_cold. From tap5 at 0.6 vdd the setups at two codes still disagreed by up to 4.2 ps
(tt sample 2, ff_hot sample 1), and that deck needed 4 raw conversions at tt sample 2 (try2_tt_s2).
From x falling through 0.7 vdd the bounds from every code overlapped, leaving 0.6 to 1.2 ps, in all
nine samples at tt, ss_hot and ff_hot. Taking each window from the conversion that happened to be at
the code, often the trial at zero skew far from the threshold, still needed 5 raw conversions at
ss_cold sample 2 (p1new_ss_cold_s2), so the window now follows the latest conversion at its code,
and 3 were enough. Kept.

Attempt 12, an earlier read. Near its threshold the centre flop does not settle before the read. Its
y rests near mid-rail with the clock high, and q4 creeps. At tt (sample 2, code 8) a conversion at
most 0.2 ps above the threshold has q4 at 0.80 V 1.5 ns after the stop, 0.90 V at 2 ns and 1.00 V at
5 ns, and at ss_hot (sample 2, code 2) one 0.6 ps above it has 0.74 V at 2 ns and 0.90 V at 5 ns,
where mid-rail is 0.855 V (meta_tt, meta_ss_hot, each conversion with its own clear). So a read 1.5
or 2 ns after the stop turns such readings from one to zero, and every threshold would move by a few
tenths of a ps. At ff_hot q4 reaches the rail within 1 ns, but y droops by 9 mV and qb rises by 55
mV between 1.5 and 5 ns (meta_ff_hot). The read stays 5 ns after the stop. An earlier one would have
saved about 20 of the 190 timepoints of a restored conversion.

Attempt 13, operating points straight to gmin stepping (noopiter). At the ff corners the first
Newton attempt at the operating point failed in every conversion of both decks, and gmin stepping
found it after about 100 wasted iterations. With noopiter ff_cold sample 1 took 7114 iterations
against 7821 and tt sample 1 6085 against 5980, with the same readings and skews (noop_ff_cold_s1,
prof_ff_cold_s1, noop_tt_s1, prof_tt_s1). Kept.

The committed deck (attempts 7, 10, 11 and 13) against the previous one (commit b66c9e8), side by
side on the same seeds (`python3 sim/tdc.py offset --corner C --seed N`, run folders
build/runs/tdccpu2/new_C_sN, and the previous deck through the same sim/run.py steps in old_C_sN).
Each threshold is given in ps with the largest skew that read zero and the smallest that read one at
its code, previous deck first:

| Corner, sample | Raw before | Raw now | Trimmed before | Trimmed now | Codes | tap_ps before, now | Conversions | CPU-s before, now |
|---|---|---|---|---|---|---|---|---|
| tt 1 | −0.52 (−1.3, 0.2) | −0.32 (−0.9, 0.2) | −0.52 (−1.3, 0.2) | −0.32 (−0.9, 0.2) | 8, 8 | 133.42, 133.42 | 8, 8 | 14.0, 8.2 |
| tt 2 | 24.73 (23.1, 26.3) | 25.68 (22.9, 28.5) | −1.76 (−2.4, −1.1) | −2.08 (−2.8, −1.4) | 3, 3 | 122.70, 122.68 | 11, 9 | 18.9, 8.9 |
| tt 3 | 13.97 (12.4, 15.6) | 14.51 (11.9, 17.2) | −8.69 (−9.5, −7.9) | −7.95 (−8.9, −7.0) | 4, 4 | 125.44, 125.39 | 11, 9 | 20.8, 8.3 |
| ss_hot 1 | 24.35 (22.8, 25.9) | 24.12 (21.5, 26.8) | −12.88 (−13.7, −12.1) | −12.78 (−13.5, −12.0) | 4, 4 | 179.94, 179.98 | 13, 10 | 18.8, 7.8 |
| ss_hot 2 | 65.06 (63.2, 66.9) | 65.58 (62.8, 68.4) | −0.79 (−1.6, 0.0) | −0.78 (−1.6, 0.0) | 2, 2 | 175.35, 175.31 | 14, 11 | 21.4, 8.5 |
| ss_hot 3 | 46.59 (44.9, 48.3) | 44.69 (41.8, 47.5) | −2.25 (−3.0, −1.5) | −2.96 (−3.9, −2.0) | 3, 3 | 176.59, 176.61 | 13, 9 | 19.6, 7.7 |
| ss_cold 1 | 33.62 (32.1, 35.1) | 35.04 (32.2, 37.9) | −9.01 (−9.9, −8.1) | −9.74 (−10.7, −8.7) | 4, 4 | 187.15, 187.17 | 15, 11 | 29.2, 9.7 |
| ss_cold 2 | 76.15 (74.4, 77.9) | 79.22 (76.2, 82.2) | −3.84 (−4.5, −3.1) | −3.53 (−4.1, −3.0) | 1, 1 | 183.75, 183.79 | 14, 10 | 25.1, 11.2 |
| ss_cold 3 | 44.42 (43.0, 45.8) | 46.54 (43.7, 49.4) | −0.41 (−1.3, 0.4) | −0.29 (−1.0, 0.4) | 4, 4 | 188.54, 188.57 | 14, 10 | 25.3, 9.7 |
| ff_cold 1 | −7.21 (−7.8, −6.6) | −7.05 (−7.8, −6.3) | −7.21 (−7.8, −6.6) | −7.05 (−7.8, −6.3) | 8, 8 | 97.78, 97.77 | 8, 8 | 15.1, 8.2 |
| ff_cold 2 | 11.34 (9.6, 13.1) | 12.45 (9.6, 15.3) | −4.38 (−5.2, −3.6) | −4.40 (−5.3, −3.5) | 4, 4 | 93.87, 93.89 | 8, 8 | 15.0, 8.3 |
| ff_cold 3 | 1.00 (−0.1, 2.1) | 2.65 (−0.1, 5.4) | −5.44 (−6.0, −4.9) | −5.98 (−6.7, −5.3) | 5, 5 | 93.81, 93.78 | 9, 9 | 17.2, 9.2 |
| ff_hot 1 | −20.31 (−22.0, −18.7) | −22.78 (−25.7, −19.8) | −5.15 (−5.8, −4.5) | −5.78 (−6.5, −5.1) | 10, 10 | 104.64, 104.69 | 11, 11 | 16.5, 8.3 |
| ff_hot 2 | −3.75 (−4.5, −3.0) | −3.64 (−4.2, −3.1) | −3.75 (−4.5, −3.0) | −3.64 (−4.2, −3.1) | 8, 8 | 106.59, 106.60 | 8, 8 | 14.8, 7.0 |
| ff_hot 3 | −10.23 (−11.9, −8.6) | −10.55 (−13.3, −7.8) | −2.02 (−2.7, −1.4) | −2.73 (−3.7, −1.8) | 9, 9 | 106.34, 106.31 | 10, 9 | 15.3, 7.8 |

Every trim code is the same, and every reading of either deck agrees with the other deck's brackets,
which overlap by at least 0.7 ps. The trimmed thresholds differ by up to 0.74 ps and the raw ones by
up to 3.1 ps, which the two decks' bracket widths allow (2 and 4 ps before, 2 and 6 ps now). tap_ps
agrees within 0.05 ps. A sample now takes 8 to 11 conversions and 7.0 to 11.2 CPU-s against 8 to 15
and 14.0 to 29.2 CPU-s, 45 % of the CPU over the 15 samples, so CI's 100 samples should need a
little under half of their time. A sample with the fewest conversions (8) gains least, 0.47 to 0.59
of the CPU, because its first conversion still runs the clear and costs about twice a restored one.
The schematic, with the flop nodes renamed by sim/tdc.py, gave trim code 12 with both decks at tt
sample 1, the trimmed thresholds −0.90 and −0.83 ps and the raw ones −29.76 and −29.59 ps, in 11
conversions against 13 (schematic_new_tt_s1, schematic_old_tt_s1). A run that switched to a
conversion with its own clear and back, forced for every skew below 5 ps, gave the same readings as
the committed deck (fallback_tt_s2).

The sign-off command runs the deck as it stands. `signoff sim signoff/tutvane_tdc.toml tdc --corner
tt --samples 2` on its own extraction gave the figures of tt samples 1 and 2 above (8 and 9
conversions, 8.4 and 8.9 CPU-s, build/runs/tdccpu2/signoff_tt), and with `--schematic` the renamed
nodes gave trim codes 12 and 8 (build/runs/tdccpu2/signoff_schematic_tt).

None of these samples ended its trim search on a rail. ss_cold sample 7 ends on code 0, which no
trial runs, and there the committed deck gave −8.17 ps (−8.80, −7.53) after trim and 89.48 ps
(86.57, 92.40) before, against −8.16 ps (−8.72, −7.60) and 88.53 ps (86.54, 90.52), in 13
conversions against 20 (rail_ss_cold_s7 and railold_ss_cold_s7, run one after the other).

## Offset results and attempts

`signoff sim signoff/tutvane.toml tdc --corner c --samples 20` (schematic, 20 fixed seeds a corner).
The limit is 20 ps after trim for every sample.

Attempt 1, the stop load of doc/notes/tdc_stop_load.md with the keeper on qb (run folder
build/runs/tdcbench/so_tdc, an earlier form of the bench with a ±128 ps raw search): the largest
trimmed offsets were 57.1 ps at tt, 29.0 ps at ss_cold and 23.0 ps at ff_hot, and eight runs gave
no figure. The raw threshold's sigma was 18 to 36 ps. The keeper carried each flop's last reading
into its next decision, which the next attempt removed.

Attempt 2, the keeper on an inverter of y and the gate capacitor at L=0.25 (run folder
build/runs/tdcbench/so_tdc2):

| Corner | Raw threshold, mean and sigma (ps) | Largest raw (ps) | Largest trimmed (ps) | Samples over 20 ps | Trim codes | Codes 0 or 15 | tap_ps mean | CPU a sample (s) |
|---|---|---|---|---|---|---|---|---|
| tt | −1.8, 24.7 | 50.2 | 9.1 | 0 | 0 to 15 | 2 | 118.0 | 44.5 |
| ss_hot | −6.7, 43.3 | 93.9 | 23.0 | 1 | 0 to 15 | 2 | 176.4 | 46.4 |
| ss_cold | 46.0, 34.7 | 113.8 | 114.0 | 1 | 0 to 9 | 5 | 163.2 | 53.6 |
| ff_cold | −4.4, 16.5 | 37.9 | 5.1 | 0 | 1 to 15 | 1 | 91.0 | 62.0 |
| ff_hot | −30.5, 17.5 | 58.0 | 19.0 | 0, and sample 8 without a figure | 6 to 15 | 7 | 112.3 | 47.1 |

In ff_hot sample 8 the search ended at code 15 and q4 read one at every skew down to −32 ps, so its
trimmed offset is beyond 32 ps. The CPU figures are from a machine running seven to eight
simulations at once. The table is from the netlist that is committed (XCclk at L=0.25); a shorter
gate capacitor (L=0.15) moves every nominal code down by about one on the schematic
(doc/notes/tdc_stop_load.md).

The row is met at tt and ff_cold and missed at ss_hot, ss_cold and ff_hot. A sample passes
whenever its search stays off the rails, because the residual is then within one trim step. It
fails when its raw threshold lies beyond the trim range, which spans about ±55 ps at tt, while the
raw sigma is 17 to 43 ps and the nominal threshold moves by 76 ps between ss_cold and ff_hot. Single
transients on six tt samples of attempt 1 split the raw sigma between the start line to tap 4 (about 10 ps),
the replica (about 8 ps), the clock buffer (about 10 ps) and the flop itself (about 12 ps). The
minimum switches of the cells and the new clock inverter sense slow starved edges, so their
threshold mismatch turns into delay. Wider switches in the cells and the clock inverter, larger
flop input devices, or a trim range of about ±120 ps with a step small enough at ss_hot are what
remain to be tried.

## Linearity

benches/tdc_linearity.sp uses the same circuit at trim code 8 with the taps at the corner's lock
current. Each flop turns at its start-to-tap delay less the stop-to-clock delay, plus its own setup
time, as q4 does in the offset bench. The first conversion, at zero skew, measures the eight delays
at mid-rail. Each flop's search then starts from a 2.8 ps window around its delay plus the setup of
the flop found before it (−50 ps for q0, because a flop still turns when its slow tap crosses
mid-rail 40 to 55 ps after the clock at tt and ff_cold). A reading that contradicts a side of the window moves
that side out by 2.8, 5.6, 11.2 ps and so on, and the window is halved until the flop's own zero and
one readings lie within 3.2 ps. So the search follows the taps wherever they are, and a wrong guess
costs a few conversions but never a threshold. A flop takes two conversions when the guess holds.

sim/tdc.py takes every threshold between the largest skew reading zero and the smallest reading one
over the whole run, and fails the run when any of these brackets is wider than 3.5 ps. It takes the
step as the end-point slope over the eight thresholds, DNL for the seven inner codes and INL
against the same line, and prints step_ps, dnl_lsb and inl_lsb (largest absolute values) and the
widest bracket (bracket_ps). Code 4 is about 1.4 taps wide by design, because the centre cell
carries the trim load, so its DNL is near +0.3 LSB at every corner.

The figures below are from the earlier deck, a sweep from −800 to +700 ps in 100 ps steps and five
halvings a flop, which places every threshold to 3 ps as well.
`signoff sim signoff/tutvane.toml tdclin --corner c` (schematic, nominal devices, run folders
build/runs/tdcbench/so_tdclin_c):

| Corner | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| step_ps | 108.0 | 155.8 | 165.6 | 82.1 | 84.4 |
| dnl_lsb (all at code 4 but ff_hot) | 0.27 | 0.27 | 0.42 | 0.29 | 0.25 |
| inl_lsb | 0.26 | 0.26 | 0.26 | 0.29 | 0.25 |
| ngspice CPU (s) | 117 | 108 | 148 | 137 | 129 |

The CPU figures are from a machine running seven to eight simulations at once.

### CPU of the linearity bench

The sweep deck made 56 conversions at every corner, and its fixed range missed slow taps. On the
extraction at ss_hot and ss_cold (taps of 255 to 267 ps) the q0 threshold lay below −800 ps, so the
bench gave no figure there. Every conversion costs about the same, so we cut their number.

Attempt 1, the search from measured tap delays described above, with KLU. Kept. Both decks ran the
branch's schematic with its wire estimates and nominal devices
(`python3 sim/tdc.py linearity --corner C --out build/runs/tdccpu/...`, old deck in lin_old_C, new
deck in lin_new3_C). Thresholds are in ps, old and new:

| Corner | q0 | q1 | q2 | q3 | q4 | q5 | q6 | q7 |
|---|---|---|---|---|---|---|---|---|
| tt | −445.3, −443.8 | −345.3, −343.8 | −245.3, −244.0 | −139.1, −140.1 | −1.4, −0.4 | 123.5, 122.1 | 223.4, 221.6 | 310.9, 311.6 |
| ff_cold | −342.2, −342.1 | −267.2, −266.5 | −192.2, −193.7 | −111.0, −111.6 | −4.7, −5.0 | 92.2, 91.0 | 167.2, 166.3 | 232.8, 233.1 |

| Corner | step_ps old, new | dnl_lsb old, new | inl_lsb old, new | Conversions old, new | CPU-s old, new |
|---|---|---|---|---|---|
| tt | 108.02, 107.90 | 0.27, 0.29 | 0.26, 0.24 | 56, 20 | 154.4, 55.5 |
| ff_cold | 82.14, 82.17 | 0.29, 0.30 | 0.29, 0.27 | 56, 23 | 174.4, 72.6 |

The thresholds differ by up to 1.8 ps, and for every flop the two brackets (about 3 ps wide each)
overlap, so the differences are the resolution of both decks. DNL and INL move by up to 0.02 LSB
for the same reason. The new deck takes 36 % and 42 % of the old CPU. At ss_cold on the same
schematic it made 29 conversions in 79.4 CPU-s (lin_new3_ss_cold), with step_ps 165.45, dnl_lsb
0.43 and inl_lsb 0.25 against 165.6, 0.42 and 0.26 in the table above. There q4 and q5 took 7
and 4 conversions, because the trim load makes q4's setup about 20 ps larger than q3's, and the
search for q5 therefore starts from q3's setup. The CPU figures are from a machine running five
to seven simulations at once.

The new deck also ran on the retrimmed extraction of the drawn TDC at ss_cold
(`signoff sim signoff/tutvane.toml tdclin --corner ss_cold` on a copy of that netlist, run folder
build/runs/tdccpu/retrim_copy/build/signoff/tutvane.sim.tdclin). It found all eight thresholds in
50 conversions and 210.4 CPU-s, with step_ps 135.03, dnl_lsb 1.09 and inl_lsb 1.22. The q0
threshold lay 186 ps above its guess, which took 15 conversions, and q0 and q1 turned only 11 ps
apart (−497.8 and −486.4 ps, DNL −0.92 LSB at code 1). The old deck was not run on that netlist.
