# TDC centre cell was 2.6 taps long

With the first trim load (15 PMOS units of W=0.42, L=0.5 on tap 5) the trimmed cell took 274 ps at code 8 against a 101 ps tap (benches/tdc_tap.sp, tt, 35 uA, schematic). In the closed loop on transistors at tt this put the q3 threshold near -262 ps and the q4 threshold near +12 ps, so count 4 covered about 274 ps of error. The acquisition gear moved the ring only about 14 ps a cycle at count 4, and a lock declared at count 4 could sit 260 ps away from the trimmed threshold.

## Cause

Two things made the cell long. The trim range was 239 ps (2.4 taps, 16 ps a step), and half of it is on the tap at mid code. The devices also loaded the tap when their bits were low, because the gate still sees the overlap and the depletion charge under a 0.21 um² gate. At code 0 the cell was already 156 ps.

## Fix

We cut the trim load and made the centre cell faster to pay for what is left of the idle load:

| Change | Before | After |
|---|---|---|
| Trim devices | W=0.42 L=0.5, m=1, 2, 4, 8 | W=0.42, L=0.23, 0.46, 0.92, 1.84 |
| Centre cell first stage | as tdc_cell (2 I_t, switch W=0.42) | 8 I_t, switch W=0.84 (tdc_centre_cell) |
| Replica cell loads | W=2 L=0.95, about 16 fF each | W=2 L=0.33, about 6 fF each |
| First clock inverter | W=1.26/0.63, no load | W=0.84/0.42, 10 fF MIM on clk_b |

Weighting the bits by length keeps four device overlaps on the tap instead of fifteen. The extra current in the first stage of the centre cell takes about 25 ps off it without changing the trim step, which is set by the second stage. The second stage keeps 2 I_t, so the step still follows the taps.

The stop delay had to lose about 135 ps to bring the q4 threshold back to zero. Cutting only the starved replica loads would have left the stop path far more sensitive to I_t than the start line (in a trial at tt the clock then moved about 97 ps against tap 5 between 20 uA and 80 uA). We took the loads down further and put part of the delay back as a MIM load on the unstarved clock inverter. The clock now crosses mid-rail 39, 45 and 48 ps before tap 5 at 20, 35 and 80 uA (benches/tdc_tap.sp, tt, schematic). The block stays at 172 MOSFETs, because the MIM is not a MOSFET.

## Result

Figures at tt and 35 uA, schematic, trim code 8:

| Figure | Value | Run |
|---|---|---|
| Tap delay, mean of cells 2-4 and 6-8 | 104.3 ps | benches/tdc_tap.sp, tt |
| Centre cell | 146.6 ps (1.41 taps) | benches/tdc_tap.sp, tt |
| Trim range, code 0 to 15 | 104.1 ps (96.1 to 200.1 ps) | benches/tdc_tap.sp, tt |
| Trim step, mean (smallest, largest) | 6.9 ps (4.9, 8.2) | benches/tdc_tap.sp, tt |
| q4 threshold | +2.5 ps | benches/tdc_transfer.sp, tt, `--param step=5p` |
| q3 and q5 thresholds | -155 ps and +125 ps | benches/tdc_transfer.sp, tt, `--param step=10p` |
| Stop port to internal flop clock | 495 ps | benches/tdc_tap.sp, tt |
| Stop to output, far from a threshold (q0) | 619 ps | benches/tdc_tap.sp, tt |
| Stop to output, 2.5 ps from the q4 threshold | 933 ps | benches/tdc_transfer.sp, tt, `--param step=5p` |

The smallest trim step is at the carry from code 7 to code 8, where the MSB alone replaces the three lower bits. Every step is positive.

The thresholds from the 25 ps sweep are listed below, together with the ones that follow from the tap crossings of benches/tdc_tap.sp and the +2.5 ps q4 threshold. Count 4 now covers about 1.5 taps and every other count about one tap.

| Flop | 25 ps sweep (ps) | From the tap crossings (ps) |
|---|---|---|
| q0 | -462.5 | -453 |
| q1 | -362.5 | -351 |
| q2 | -262.5 | -250 |
| q3 | -162.5 | -144 |
| q4 | +12.5 | +2.5 |
| q5 | +137.5 | +127 |
| q6 | +237.5 | +228 |
| q7 | +312.5 | +320 |

At ss_cold with the same 35 uA the q4 threshold sits at +37.5 ps at code 8 (benches/tdc_transfer.sp, ss_cold, `--param step=5p`, schematic), which is inside the trim range there.
