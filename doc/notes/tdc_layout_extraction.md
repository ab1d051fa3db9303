# Extracted TDC taps are 1.7 times slower and the stop clock comes early

The drawn TDC (layout/tdc.py) passes DRC and LVS, but its extraction no longer keeps the centre flop's
threshold inside the trim range. The wiring that the schematic estimated at 1 fF a tap and 0.5 fF on each
cell's inner node is about 2.8 fF and 1.8 fF in the extraction. The starved taps slow down with it, while the
stop path is a single replica cell followed by an unstarved buffer, so it slows down far less.

All figures are from benches/tdc_tap.sp at tt with I_t = 35 uA and trim code 8, run through sim/run.py.
The extracted runs set SIGNOFF_HEADER to `python3 sim/corner.py tt` and SIGNOFF_NETLIST to the other five
blocks with build/extracted/tdc.spice (`signoff extract`) in place of blocks/tdc.spice. The extraction
checked against the schematic without its C lines and XCclk, so its stop path has no capacitor on clk_b,
while the schematic has the 10 fF MIM there.

| Run | Tap (ps) | Clock against tap 5 (ps) | Tap wire (fF) | Run folder (build/runs/tdclayout/) |
|---|---|---|---|---|
| schematic | 104.3 | -45.2 | 1.0 (estimate) | tap_schematic_tt |
| extracted, attempt 1 | 208.2 | -526.6 | 4.25 | tap_extracted_tt |
| extracted, attempt 2 | 186.4 | -437.7 | 3.41 | tap_extracted2_tt |
| extracted, attempt 3 | 173.3 | -371.7 | 2.90 | tap_extracted3_tt |
| attempt 3, every wire capacitor removed | 84.7 | -84.3 | 0 | tap_nocap_tt |

A negative clock figure means that the flops' clock crosses mid-rail before tap 5. The schematic's -45 ps
puts the q4 threshold at +2.5 ps, and the trim reaches about 54 ps either way from code 8 (108 ps from
code 0 to 15 in attempt 3, 7.2 ps a step).

## Layout attempts

1. Two rows of cells with the flops under the taps, every net of a cell on its own met1 track, and the tap
   wire in the middle of seven tracks. The tap wire ran 10.7 um down to its flop and beside the cell's own
   mid track, which couples to it with the opposite edge.
2. The rows share the vss rail, and the tap wire and the flop input take the lowest track of their rows,
   so the drop is 5 um. A static bias track lies between the tap wire and mid.
3. Nets that stay in one row (the tail nodes, the flop's a, b and c, the trim bits) are strapped in met1
   over their devices, which leaves four tracks in the tap row and six in the flop row. The four nmos of the
   flop's second and third stages share one diffusion, so the column pitch falls from 9.2 to 7.5 um. The
   area falls from 1775 to 1347 um2.

Taking the bias lines across the gaps on met2 moved the tap by less than 1 ps (172.9 ps). The rest of the tap
wire is the gate and drain columns of five devices, the 2.7 um gap between cells and the drop to the flop.

## Stop path of three replica cells

blocks/tdc.spice now builds the stop delay from three tap cells loaded like taps, a starved first clock
inverter and a MOS gate capacitor (XCclk). The drawing places the three replica cells at the taps' pitch,
each inner stage loaded by a flop's input pair over the same drop, so the replica wires (2.76 fF) are close
to the taps' (2.83 fF). The block is then 99.6 um by 16.1 um (1602 um2). At tt and 35 uA:

| Run | Tap (ps) | Clock against tap 5 (ps) | Trim range, code 0 to 15 (ps) | Run folder |
|---|---|---|---|---|
| schematic | 104.3 | -51.2 | 105.1 | tap_schematic5_tt |
| extracted | 172.9 | -118.3 | 108.7 | tap_extracted5_tt |

The extraction moves the q4 threshold at code 6 from -7.5 ps to +42.5 ps (benches/tdc_transfer.sp,
`--param step=5p --param code=6`, offset5_schematic_tt_6 and offset5_extracted_tt_6). XCclk at w=0.84
l=0.6 instead of w=0.42 l=0.3, edited into the extraction by hand, brings it back (q4 threshold at code 6,
35 uA; run folders offset5_schematic_C_6 and off_cap084l06_C):

| Corner | Schematic (ps) | Extracted, XCclk w=0.84 l=0.6 (ps) |
|---|---|---|
| tt | -7.5 | -12.5 |
| ss_hot | -7.5 | +2.5 |
| ss_cold | +32.5 | +57.5 |
| ff_cold | -12.5 | -37.5 |
| ff_hot | -27.5 | -47.5 |

The thresholds spread over 105 ps on the extraction against 60 ps on the schematic, about the whole trim
range, so ss_cold still lies beyond the trim's reach from code 6.

## Earlier stop path, one replica cell

The stop path needs about 325 ps more delay at tt. We tried sizes on the extraction of the current drawing
(attempt 3 with the bias lines on met2), with the loads edited in by hand (so the new devices carry no wiring of their own), on a copy of
benches/tdc_tap.sp that runs code 8 alone:

| XL1, XL2 (w=2) | nfet on clk_b (w=2) | Clock against tap 5 at 20, 35, 80 uA (ps) |
|---|---|---|
| l=0.33 | none | -, -368.0, - |
| l=0.8 | none | -, -161.8, - |
| l=1.1 | none | +47.5, -30.9, -86.4 |
| l=0.8 | l=0.6 | -34.1, -57.4, -78.1 |
| l=0.5 | l=1.2 | -165.7, -119.6, -100.0 |
| l=0.65 | l=1.0 | -83.8, -73.7, -75.3 |
| l=0.7 | l=1.05 | -39.8, -42.8, -52.4 |

A stop path of starved loads alone follows I_t more steeply than the taps, and an unstarved load alone less
steeply, so the last row mixes both. With it, benches/tdc_transfer.sp with `--param step=5p` at 35 uA and
code 8 gives these q4 thresholds, beside the schematic's (run folders offset_g_C and offset_schematic_C):

| Corner | Schematic (ps) | Extracted, retrimmed stop path (ps) | Slowest output near the threshold, extracted (ns) |
|---|---|---|---|
| tt | +2.5 | -7.5 | 2.48 |
| ss_hot | -32.5 | -7.5 | 3.70 |
| ss_cold | +37.5 | +82.5 | 2.79 |
| ff_cold | +12.5 | -27.5 | 1.06 |
| ff_hot | -17.5 | -67.5 | 1.47 |

The thresholds spread over 150 ps on the extraction against 70 ps on the schematic, while the trim covers
about 108 ps, so ss_cold and ff_hot lie beyond its reach from code 8. The trim range or the stop path's
tracking over corners still has to change. The slowest output is the conversion 2.5 ps from the threshold,
which must settle within the half reference period before the logic captures the code.

## Extraction with the keeper drawn and no wire estimates

With the inverter-gated keeper drawn and every C line gone from blocks/tdc.spice, the taps were measured
on the extraction at each corner's lock current (benches/tdc_tap.sp through sim/run.py with
`--param it=...`, run folders build/runs/tdclayout/tap_x0_C):

| Corner | I_t (uA) | Tap (ps) | Clock against tap 5 (ps) | Trim range, code 0 to 15 (ps) |
|---|---|---|---|---|
| tt | 40.5 | 169.5 | -123.5 | 99.3 |
| ss_hot | 21.8 | 255.0 | -165.9 | 154.3 |
| ss_cold | 24.0 | 266.8 | -199.1 | 146.0 |
| ff_cold | 50.2 | 126.6 | -93.6 | 85.1 |

ff_hot was not run. The slow corners are well above the 180 ps limit on the TDC step, while ff_cold has
56 ps to spare above 70 ps, so the taps must get faster by about 1.6 times at every corner.

The offset bench on the same extraction finds the q4 threshold in every sample, so the keeper now
decides against the previous reading. At tt (`signoff run signoff/tutvane_tdc.toml`, build/signoff/tutvane_tdc)
the raw threshold lies 1 to 102 ps late over the 20 samples and the search ends on code 0 in nine of
them. Five samples are left above 20 ps after trim (13 to 29 ps in three of them, and 114 ps in samples 9
and 12, where the threshold at code 0 lies outside the bench's fine bracket). The stop path therefore also needs more delay at tt, and its spread over
corners still has to fit inside the trim range.

### Attempt 1, four units in every control pair

Every control pair (taps, replica cells and XK5) went from 2 I_t to 4 I_t, the centre cell's first stage
from 8 I_t to 16 I_t, and the trim devices from W=0.42 to 0.84 to keep the trim step. This was drawn and
extracted as a copy (build/runs/tdclayout/try, 116.6 um by 16.5 um) and measured at codes 8, 0 and 15:

| Corner | Tap (ps) | Clock against tap 5 (ps) | Trim range (ps) | Run folder |
|---|---|---|---|---|
| ss_cold | 214.8 | -241.3 | 187.4 | try/m4_ss_cold |
| ff_cold | 107.3 | -128.8 | 120.7 | try/m4_ff_cold |

Twice the current takes only 20 % off the tap at ss_cold and 15 % at ff_cold, so the tap is not set by the starved current
alone. The minimum switches and the gate and wire load on each tap take a large share, and the next
attempt should widen the switches in proportion and shorten the drop to the flop before adding more
current. The trim range grew with the doubled trim devices, so at four units they can stay at W=0.42.

### Attempt 2, four units and switches widened with them

Every control pair went to four units (4 I_t), the switches to XN1 W=0.84 and XP2 W=1.68, the centre
cell's first stage to 16 I_t with XN1 W=1.68, and the starved clock inverter (XK2, XK5) to the taps'
sizes. The trim devices and the rest of the stop path stayed as they were. The block is 116.6 um by
16.5 um (1922 um2), and `signoff run signoff/tutvane_tdc.toml --only drc,lvs,pex` is clean. The tap
bench ran at codes 8, 0 and 15 only (a copy of benches/tdc_tap.sp, run folders
build/runs/tdcretrim/a2_C), extracted, at the corner's lock current:

| Corner | I_t (uA) | Tap (ps) | Clock against tap 5 (ps) | Trim range, code 0 to 15 (ps) |
|---|---|---|---|---|
| tt | 40.5 | 100.0 | -23.1 | 43.0 |
| ss_hot | 21.8 | 139.7 | -25.3 | 59.2 |
| ss_cold | 24.0 | 147.8 | -40.3 | 64.1 |
| ff_cold | 50.2 | 77.2 | -15.5 | 37.9 |
| ff_hot | 41.3 | 81.3 | -5.1 | 37.8 |

The taps are now inside 70 to 180 ps at every corner. Widening the switches did what twice the current
alone could not, because a minimum switch on a slow input edge was most of the cell's delay. The wider
switches also take the largest share of the threshold's mismatch away, since a minimum NMOS has about
2.3 times the threshold sigma of one at W=0.84 in this kit. The same tap bench on the extraction before
this change (all 16 codes, build/runs/tdcretrim/tap_base_tt) gave 169.5 ps at tt, as listed above.

### Attempt 3, trim range and stop path on the faster taps

With the taps of attempt 2 the trim covered only about 0.4 of a tap, and the q4 threshold had to be
brought inside it at every corner. We tried the candidates below by editing the extraction of attempt 2
by hand (device sizes only, so a new device carries no wiring of its own), then drew the last one.
The codes are those of the core's calibration-path search (benches/trim_search.sp at the band and
code of mk/refbuf.mk, extracted, run folders build/runs/tdcretrim/RUN_C). A code of 0 or 15 means
that the threshold lies beyond the trim's reach.

| Run | Change | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| s1 | trim devices W=0.84 | 12 | | 8 | 15 | 15 |
| s2 | s1 with trim lengths 1.35 times | 9 | 8 | | 11 | 14 |
| v4 | s1 with XK3 and XK4 doubled | | | 3 | | 15 |
| v5 | s1 with XK2 W=1.26, XK5 at 6 I_t, XK3 and XK4 1.5 times | | | 0 | | 8 |
| s3 | s1 with XK2 W=1.68, XK5 at 8 I_t, XK3 and XK4 doubled | 0 | | 0 | 0 | 1 |
| s4 | s3 with XCclk W=1.2 L=0.8 (about 9 fF) | 0 | | 0 | 2 | 8 |
| a3 (drawn) | s3 with a fourth replica cell and trim lengths 1.3 times | 9 | | 6 | 11 | 15 |

The thresholds at the ports place the saturated runs (sim/tdc.py offset without a seed, so nominal
devices, at the lock currents, run folders build/runs/tdcretrim/o4_C and o5_C). A positive threshold
means that the stop must come that much later for q4 to read one.

| Run | tt (ps) | ss_cold (ps) | ff_cold (ps) | ff_hot (ps) |
|---|---|---|---|---|
| o4, as s4 | +41.6 | +102.1 | +26.4 | +9.9 |
| o5, as s3 with a fourth replica cell (its wiring estimated) | -17.9 | +21.9 | -17.6 | -37.8 |

The stop path with three replica cells leaves more than two taps of the stop delay to the clock
inverters and the flops, which do not track the taps over corners, so the threshold at ff_hot lay
about 90 ps later than at ss_cold (o4). A fourth replica cell in their place brings this down to
60 ps at the ports. The trim range is now 1.3 times longer per bit (L=0.3 to 2.4 at W=0.84), which
gives an LSB of 7.6 to 9.6 ps in the searches of a3.

The drawn a3 measured on the tap bench at codes 8, 0 and 15 (run folders build/runs/tdcretrim/a3_C, extracted,
lock currents; block 129.0 um by 16.5 um, 2135 um2, DRC and LVS clean):

| Corner | Tap (ps) | Clock against tap 5 (ps) | Trim range, code 0 to 15 (ps) | Mean LSB (ps) |
|---|---|---|---|---|
| tt | 102.6 | -40.9 | 117.1 | 7.8 |
| ss_cold | 151.0 | -71.4 | 169.4 | 11.3 |
| ff_cold | 78.7 | -38.7 | 102.2 | 6.8 |
| ff_hot | 83.2 | -30.3 | 110.5 | 7.4 |

On the calibration path ff_hot still ends on code 15, with its threshold at least 69 ps above the
trim's centre, while ss_cold ends on 6 and tt on 9. The ff_hot threshold is later than ff_cold's by
about 40 ps although their taps are within 2 % of each other, so the remaining spread comes from the
stop path's unstarved part or from the flops when hot, not from the taps. At ff_hot the waveforms of
a3 show q4 reading one with tap 5 crossing 60 ps after the flops' clock, so the flop's own decision is
slow when hot: y discharges through XB2 and XB3 more slowly than x falls behind a late tap.

We checked this on a3's extraction with XB2 and XB3 of every flop doubled to W=1.26 by hand (run fb,
no wiring added). The search then ends on 11 at ff_hot (threshold +31.5 ps from the centre, LSB 9.0 ps)
and on 3 at ss_cold (-31.7 ps, LSB 7.0 ps), against 15 and 6 on a3, and on 8 at ss_hot on a3. The
wider stack is the next change to draw.

### Decision pair drawn at W=1.26

XB2 and XB3 of every flop are now drawn at W=1.26, the keeper XE1 staying at W=0.84. They take their own
diffusion, because the nmos of stage three stay at 0.63, so the flop row is 0.42 um taller and the flop
8.4 um wide. The block is 135.3 um by 16.9 um (2286 um2), and `signoff run signoff/tutvane_tdc.toml
--only drc,lvs,pex` is clean. The codes of the calibration-path search on this drawing (a4) are
`make -o tdc_extract -o tdc_gds trim_search CORNER=C REFBUF_RUNS=build/runs/tdcretrim/a4`, extracted:

| Corner | Code | LSB (ps) |
|---|---|---|
| tt | 8 | 9.7 |
| ss_hot | 4 | 7.0 |
| ss_cold | 4 | 6.6 |
| ff_cold | 9 | 8.4 |
| ff_hot | 12 | 9.1 |
| ss_cold_lowrc | 3 | 6.9 |
| ff_hot_highrc | 11 | 9.6 |

Every corner is now off its rails, and ff_hot came down from 15 to 12. The codes still span eight steps,
one more than the band from 4 to 11 that we aim for, so we tried the two stop path knobs once each on a
hand-edited copy of a4's extraction (no wiring added, run folders build/runs/tdcretrim/RUN_C).

### Attempt 4, a flop's input pair on the last replica

Xrep4 drives the clock inverter alone, while rep1 to rep3 each carry a flop's input pair as a tap does.
Adding the pair on rep (run r4load) left the codes at 4 (ss_cold) and 12 (ff_hot). The search only
tells the code, so the shift was below one LSB at both corners.

### Attempt 5, shorter gate capacitor on clk_b

XCclk at L=0.15 instead of 0.25 (run cclk15) gave 3 at ss_cold and 12 at ff_hot. clk_b falls through
the starved XK2, so the delay that XCclk adds follows the tap current and is largest at the slow corners.
Shortening it lowers ss_cold and not ff_hot, which widens the spread.

Neither knob narrows the spread, which comes from the unstarved clock buffer and the flops at ff_hot, so
the drawing stays as a4. A longer XCclk should raise ss_cold more than ff_hot, and would need the
whole band to move down with it.

### Linearity of a4

`make -o tdc_extract -o tdc_gds tdclin CORNER=C TDC_RUNS=build/runs/tdcretrim/a4` (extracted, nominal
devices, lock currents, run folders build/runs/tdcretrim/a4/linearity_C):

| Corner | step_ps | dnl_lsb | inl_lsb | ngspice CPU (s) |
|---|---|---|---|---|
| tt | 112.1 | 0.62 | 0.36 | 244 |
| ff_cold | 87.1 | 0.61 | 0.38 | 249 |
| ff_hot | 91.5 | 0.54 | 0.36 | 224 |
| ss_hot | 145.1 | 0.85 | 0.63 | 223 |
| ss_cold | failed, q0 after q1 | | | |

The largest DNL is at code 4 at each of these corners, the centre cell with its trim load at code 8.
At ss_hot code 1 is also narrow (-0.42 LSB), with q0 turning late in the same way as at ss_cold below.

At ss_cold the bench finds q1 turning at -470 ps and q0 at -458 ps, so sim/tdc.py stops on thresholds
out of order. The waveforms (a two-conversion copy of the deck at skew -476 ps) show why. A replica cell
clears in about 300 ps at ss_cold, twice its starved delay, because the clear runs through the minimum XP1
and XN2 into nodes that now carry the widened switches. The stop path then takes about 1.2 ns to clear
after the deck's first stop pulse, as long as the gap before the next stop at this skew, so clk is
low for only about 0.2 ns. y is precharged to about 1 V only, and the keeper pulls a half
precharged y down in flop0 while flop1 holds. In the loop the stop and start are low for half a
reference period (5 ns at 100 MHz), so this is the bench's timing. We see two fixes, not yet made: a
later start in benches/tdc_linearity.sp (at least 1.5 ns after the clearing pulse at the most negative
skew), and XP1 and XN2 of tdc_cell at twice the minimum, so the clear is again faster than the starved edge.
The benches now start the conversion at 4 ns (doc/notes/tdc_bench_clear.md), and the sweep then finds
every threshold at ss_cold (165.18 ps, DNL 0.76 LSB, INL 0.44 LSB, build/runs/integ2/tdclin2_ss_cold).

### Offset of a4 over mismatch

`signoff sim signoff/tutvane_tdc.toml tdc --corner tt --samples 20 --out build/runs/tdcretrim/offset20_tt`
(extracted, 20 samples) meets tdc_offset_trimmed_drawn at tt. The raw threshold lies 3.0 to 32.7 ps from
the centre, the search ends on codes 2 to 10, and the worst offset after trim is 8.91 ps (sample 17, code 2)
against the 20 ps limit. The tap reads 93.8 to 149.9 ps over the samples. Each sample took 89 to 121 s
of ngspice CPU with three samples at a time. ss_cold was not run.

## The retrimmed drawing in the closed loop

The drawing a4 with its extraction in the models configuration (layout key on the tdc cell, no wire
estimates in blocks/tdc.spice, the tdc bench added at every corner) was run through
`signoff run signoff/tutvane.toml --only spec` and `signoff run signoff/tutvane_tdc.toml`, extracted,
with the TDC benches of doc/notes/tdc_offset_bench.md (run folders build/signoff/ in the worktree of
branch integ2). The TDC's own configuration ends in SIGNOFF PASS: DRC clean, LVS matched (233 devices),
its offset at tt at most 8.69 ps over 20 samples, the layout fault caught by LVS, 2286.1 um2.

| Figure | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| TDC offset after trim, worst of 20 samples (ps) | 8.69 | 12.88 | 8.64 | 7.48 | 8.20 |
| Trim codes over the samples | 3 to 10 | 1 to 9 | 0 to 6 | 4 to 12 | 5 to 14 |
| Model assertions failed | 0 | 0 | 0 | 0 | 0 |
| Cycles held in lock | 20 | 20 | 20 | 20 | 20 |
| Deterministic jitter (ps, at most 60) | 28.35 | 49.57 | 28.80 | 20.51 | 62.11 |
| Model against transistors (%, at most 20) | 9.2 | 8.9 | 9.3 | 8.6 | 22.9 |
| Trim searched on the core | 8 | 5 | 3 | 9 | 12 |

The offset row is met at every corner. At ss_cold 18 and at ff_cold 19 of the 20 samples had
finished when the table was read. The samples took 35 to 121 CPU-s each on a loaded machine (48 to 78 s
on average a corner), so the 100 samples of the models configuration cost about 100 CPU-minutes.

ff_hot missed det_jitter and model_agreement, which the schematic met. In lock the code walked over
three values (51, 52, 53) instead of two, because the fine gear judged the first cycle after each step,
which still carried part of the old code, and code 52 read fast after 53 and slow after 51. We first
read this as the closed loop's threshold sitting 15 to 20 ps later than the static bench's, but most of
that was the two benches' definitions of error (the reference path into mux_out is 14.4 ps slower than
the ring's at ff_hot). doc/notes/loop_fine_settling.md gives the cause and the fix: a fine decision now
reaches the DAC on the falling edge before the code register takes it, so the cycle it is judged on
starts with the DAC settled. With it the ff_hot loop on this drawing dithers on codes 52 and 53,
dj_pp_ps is 44.19 ps and agree_pct 13.1 %, and the drawing is in main.
