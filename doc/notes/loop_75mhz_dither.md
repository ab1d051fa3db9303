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

## Attempt 1: a fine step of half a code where a code is large (kept)

A bang-bang step s of a code turns back at the code it reaches, so a two-step excursion from code
c − 1 reaches c + 1 only if 2s > 1: with s of half a code or less the fine gear can cross a code only
through two decisions on it. Above half a code the walk over three codes spreads 1.6 to 2 codes of
eight-period error: 27.66 ps on 14.7 ps codes at tt, 45.12 ps on 25.9 ps at ss_cold and 37.96 ps on
23.5 ps at ff_hot, all at 100 MHz in the clean-clone CI run of 2ea0962, and 50.03 ps on about 25 ps
codes in `make loop_carry`. Since ki_fine · code is about 340 ps, three codes stay inside 60 ps only
from ki_fine 13 up. The band search now writes 212/Δc without the floor and holds 9 to 12 at 8, and
sim/model.py's slope_gains does the same. The lock detector keeps its rule, three codes only with
ki_fine above 8.

The model (the block parameters of the CI run of 2ea0962 at each corner, five lock paths from the
lock code −4 to +4) gives bw_mhz of 2.44 MHz or more at 40 and 60 ps and 75 and 100 MHz, worst
ff_hot at 75 MHz and 60 ps, peaking of 1.29 dB or less, and lock_us of 0.41 to 0.77 µs, with no
failed check in the cold, preset, loss-of-reference, relock and ramp cases.

The closed loop (transistors with the extracted TDC, the logic in d_cosim, 30 cycles held after lock
unless given, no step except in make loop; run folders build/runs/k8, build/runs/k8b and
build/runs/loop on this machine, the sources of this change):

| Corner, reference | Case | ki_fine | Locked cycles | Codes in lock | dj_pp_ps | CPU-s |
|---|---|---|---|---|---|---|
| ss_cold, 75 MHz | block benches (band 5, trim 4) | 8 | 32 | 34, 35 | 52.82 | 2110 |
| ss_cold, 75 MHz | the same, held 60 cycles | 8 | 62 | 34, 35 | 52.82 | 2643 |
| ff_cold, 75 MHz | block benches (band 0, trim 9) | 7 | 32 | 45, 46 | 41.31 | 1922 |
| ss_cold, 75 MHz | trim 5, band 5, preset 27 | 8 | 32 | 35, 36, and 34 in the last cycle | 40.97 | 1719 |
| ss_cold, 75 MHz | the same, held 60 cycles | 8 | 62 | 34 to 36 | 70.05 | 2332 |
| ff_hot, 75 MHz | block benches | 8 | 32 | 71, 72 | 31.62 | 2041 |
| ff_hot, 75 MHz | block benches, ki_fine 12 written | 12 | 32 | 71, 72 | 31.69 | 1953 |
| ff_cold, 82.5 MHz | block benches | 7 | 32 | 41, 42 | 37.49 | 2183 |
| ss_cold, 85 MHz | block benches | 8 | 32 | 22, 23 | 38.34 | 1991 |
| tt, 87.5 MHz | block benches | 8 | 32 | 24, 25 | 34.46 | 1800 |
| ss_cold, 100 MHz | make loop, 300 ps step | 8 | 20 | 28, 29 (27 after the step) | 40.51 | 1786 |
| ff_cold, 100 MHz | make loop, 300 ps step | 8 | 20 | 66, 67 | 20.04 | 1751 |
| ff_hot, 100 MHz | make loop, 300 ps step | 8 | 20 | 52, 53 | 25.55 | 1819 |
| ss_cold, 80.5 MHz | make loop_carry | 13 | 32 | 62 to 64 | 50.03 | 1791 |

At 100 MHz the step responses agree with the model within 12.0, 5.5 and 6.1 % (ss_cold, ff_cold,
ff_hot), and lock comes at the same reference cycles as in the CI run of 2ea0962. loop_carry writes
ki_fine 13 and gives the same figure as before the change.

The trim-5 case no longer walks over three codes while the loop holds still, but held 60 cycles it
spreads 70.05 ps. Its code 35 reads +13.4 ps at lock and drifts to about 0 ps by cycle 115, and the
ss_cold case with trim 4 drifts the same way (code 35 from +9.5 to −2.0 ps, code 34 from +53.5 to
+38.0 ps over 60 cycles), so the ring still speeds up by 15 to 20 ps of eight-period error a
microsecond after lock. While the drift carries the zero across code 35, the centre flop's reading
of code 35 depends on the code before it: after 36 it read fast at +3.7 to +4.3 ps and after 34
slow at +2.7 to +4.0 ps. The fine gear then left 35 for 36 at cycles 92 and 104 and for 34 at 98
and 110, and the window holds both. Row missed: 70.05 ps against 60. `make loop_75` now holds the
trim-5 case 60 cycles, so that it shows the miss, and `make loop_refs` runs the four block-bench cases
between 75 and 100 MHz of the table. The clean-clone CI run of 035c875 gave the same figures at 100 MHz
as the runs above, with every model row met.

Two things remain to be found. The DAC's one-LSB step does not explain the reading's memory: `make
dac_settle CORNER=ss_cold BAND=5 CODE=36 STEP=-1 SPAN=150n` (schematic DAC and line, extracted TDC)
gives 35.23, 39.69 and 40.10 ps of eight-period change in the first three groups of eight periods
against 39.85 ps settled, and vbn and vbp within 2 % in 14 ns. The judged cycle starts half a
reference period after the step, so it overlaps the second group, which is 0.16 ps short, more than
the first, against a memory of at least 1 ps in the loop. The drift after lock was not traced
to a block: a free-running core at a fixed code over 4 µs was started and stopped unfinished.

## Attempt 2: a smaller step where a code is above about 40 ps (not kept)

With ki_fine at most 5 where 212/Δc is 8 or less, a crossing of the middle code takes three or more
decisions, so the direction it was reached from matters less. The model (same parameters and lock
paths) gives bw_mhz = 1.76 MHz at ss_cold, 75 MHz and 40 ps, below the 2 MHz of loop_bandwidth, and
2.34 MHz at 60 ps: the fine gear's slew falls with its step. Not kept, no transistor run.

## Attempt 3: no decision right after a step (not kept)

Since the centre flop's reading of a code depends on the code before it, the fine gear skipped the
decision after every decision that moved the code, so each code is judged only after it has been in
force for three cycles. In the model (same parameters, five lock paths) every corner then has a
bw_mhz below the 2 MHz of loop_bandwidth at 60 ps at 75 or 100 MHz, 1.53 MHz at worst (ff_hot,
75 MHz), and on the sign-off's own lock path 1.55 MHz there and 1.69 MHz at tt and 100 MHz. Peaking
reached 1.75 dB at ff_cold and 75 MHz on one lock path, above 1.5 dB: a decision after every step lost is a third of the
fine gear's slew where it steps every second decision. Not kept, no transistor run.

## Where the row stands

After three recorded attempts the row stays unmet at ss_cold and 75 MHz, with its best figure
70.05 ps over 62 locked cycles (attempt 1, kept). With a code of 42 to 48 ps and a centre flop that
gives only a sign, a zero that crosses a code shows both neighbours, 1.6 to 2 codes of error, and a
slower fine gear loses the bandwidth row. A DAC step of at most about 30 ps where a code is large
now, with finer bits at the low codes of the low bands, would let three codes stay inside 60 ps.
