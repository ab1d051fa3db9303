# DAC code steps across a carry disturbing the ring

## Cause

Every bit of the DAC steers its sink's current either into the sum's diode (vsum) or into a spill diode. A bit's tail node takes the level of the side it is connected to, so when a bit joins vsum its tail brings the charge of the difference between the two levels with it, and vsum's diode passes that charge on to the line's bias as a current pulse. The spill diode was half the width of the sum's diode and carried the off current, so the two levels met only near code 45. At code 64 and tt, spill sat 93 mV above vsum (0.523 against 0.430 V), and at code 126 up to 1 V above it.

An ordinary step moves one unit's tail. At a carry many units change side at once. From 64 to 63 the 63 units of bits 0 to 5 join vsum from spill, and from 96 to 95 the 31 units of bits 0 to 4. The switches' gates add charge of their own, which at a carry is that of six switches turning off against one turning on, because bits 0 to 4 shared one switch width.

A testbench of the DAC alone shows it (build/explore/glitch, schematic, tt, the line's starve gates as load, the bits through inverters from 50 ps edges). It integrates the line's starve current after a one-LSB step less its final value and divides by the step, which gives the step's lag in ns (a clean first-order step with a 2 ns time constant reads −2 ns). An ordinary step from 64 to 65 reads −2.4 ns. The carry from 64 to 63 reads +20.2 ns, from 96 to 95 +18.7 ns and from 112 to 111 +15.9 ns, and the other way −7.3, −11.8 and −6.7 ns. With spill tied to vsum by an ideal source the carry from 64 to 63 reads +6.2 ns, and the rest is the switches' gate charge.

The settled step at the major carry was also short, 0.76 LSB at tt, because the tails on the two sides sat at different drain voltages.

## Fix

The switch width follows the bit weight from bit 3 up (0.42, 0.84, 1.68 and 3.36 um at L = 0.15 um), so the gate charge of a carry nearly cancels and is about that of a one-LSB step.

Spill is held at vsum's level by a small amplifier: a PMOS input pair at 2 uA (vsum is down at 0.22 V at ss_cold), an NMOS mirror load, and a PMOS (XMsp) that adds current into spill. A second floor of 136 units into spill keeps the spill diode alone below vsum at every code, so XMsp always has current to add. A 50 fF MIM on XMsp's gate keeps the loop from ringing at ss_cold. While the DAC is disabled XMsp's gate is held low, so at enable spill starts high and no off sink leaves saturation. With the gate held high instead, the start-up at ss_hot took 117.5 ns.

In the same DAC-alone testbench, one-LSB steps both ways across 15/16, 31/32, 63/64, 95/96 and 111/112 now read between −4.0 and +1.8 ns at the five corners, against −1.8 to −3.4 ns for the ordinary step at 64/65, and spill stays within 10 mV of vsum at those codes (build/explore/glitch/final.txt, the committed DAC). The major carry's settled step is 1.00 LSB at tt. A full-scale step (0 to 127 at ff_cold, 127 to 0 at ss_cold) still takes spill far from vsum for 10 to 20 ns while the amplifier slews, which only the band search's counts and a band hop can meet. At a static code the line's currents are within 0.04 % of those of the DAC before.

The DAC draws about 30 uA more (dac_startup deck at ss_cold, 1000.8 against 971.3 uA supply current). Its start-up after enable takes 97.2 ns at ss_cold and 92.5 ns at ss_hot, against 84.2 and 107.3 ns before, inside the 12 reference cycles of the bias step (`make dac_startup`, schematic).

## Settling bench

`make dac_settle_carry` runs the dac_settle deck (the ring closed through refbuf with div8, cgate and the extracted TDC, twin runs stepped and held) for one-LSB steps to and fro across 63/64 and 95/96 and the ordinary step at 64/65, in band 5 at tt, ss_cold and ff_hot. The code enters active low through inv_1 cells with 100 ps edges at its sources, as the core takes it from the logic. `sim/settle.py` reads the period-by-period change that the deck prints and gives, for each group of eight ring periods after the step, its change less the settled eight-period step. excess_ps is the largest of these. An ordinary step reads 3 to 6 ps, because the step lands part way into the first group.

| Corner | Step | Settled step (ps), before | excess_ps, before | Settled step (ps), now | excess_ps, now |
|---|---|---|---|---|---|
| tt | 63 to 64 | −12.69 | 9.85 | −15.51 | 3.03 |
| tt | 64 to 63 | 9.39 | 24.79 | 16.33 | 2.31 |
| tt | 95 to 96 | −10.21 | 15.09 | −10.42 | 0.83 |
| tt | 96 to 95 | 10.21 | 23.12 | 10.40 | 1.26 |
| tt | 64 to 65 | −15.97 | 2.88 | −15.90 | 2.54 |
| tt | 65 to 64 | 16.01 | 3.22 | 15.88 | 3.40 |
| ss_cold | 63 to 64 | −18.60 | 14.35 | −24.91 | 4.27 |
| ss_cold | 64 to 63 | 18.58 | 34.57 | 24.94 | 6.94 |
| ss_cold | 95 to 96 | −16.54 | 17.26 | −15.39 | 1.40 |
| ss_cold | 96 to 95 | 13.51 | 26.95 | 16.06 | 1.73 |
| ss_cold | 64 to 65 | −24.45 | 5.00 | −24.34 | 4.20 |
| ss_cold | 65 to 64 | 24.48 | 6.02 | 24.39 | 6.25 |
| ff_hot | 63 to 64 | −10.20 | 9.77 | −13.14 | 3.66 |
| ff_hot | 64 to 63 | 10.29 | 29.11 | 13.08 | 1.11 |
| ff_hot | 95 to 96 | −8.39 | 11.50 | −8.56 | 0.78 |
| ff_hot | 96 to 95 | 8.32 | 20.91 | 8.56 | 0.30 |
| ff_hot | 64 to 65 | −12.88 | 4.02 | −12.84 | 3.34 |
| ff_hot | 65 to 64 | 12.93 | 4.24 | 12.88 | 4.16 |

"Before" is the same target on the commit before the fix (a3037b7 with this deck), "now" the committed DAC (7991d8f). Each case took 315 to 421 CPU-s, with seven running at once. Every carry now disturbs the ring about as much as the ordinary step at its corner (at most 6.94 ps at ss_cold, where the ordinary step reads 4.20 and 6.25 ps), and the major carry's settled step is within 3 % of the ordinary one, where it was 0.76 to 0.79 of it.

## Drivers whose edges are skewed

The carry now depends on when the bits' rising edges reach the DAC against their falling ones. The deck first drove the code through buf_2 cells from active-high levels, and at ss_cold their rising outputs crossed 1.1 V about 65 ps before the falling output of bit 6. The bits that turn on and the bits that turn off then overlap, and for those 65 ps the DAC steers almost the whole of its 127 units into vsum. With those drivers the committed DAC reads 19.18 and 22.57 ps at ss_cold across 63/64, 8.58 and 10.46 ps at tt, and 6.79 ps at most at ff_hot, against 4.97 and 17.99, 1.05 and 18.21, and 24.40 before (run folders build/runs/line/settle_carry_buf2). The DAC-alone testbench shows the same (−11.9 and +9.8 ns at ss_cold with buf_2, against −4.0 and −2.3 ns through inv_1). Equal loads on every bit's inputs (dummy gates up to the load of bit 6) did not change it, so it comes from the drivers and not from the DAC's own skew. Through the core's inv_1 cells the carries stay within the ordinary step's range (table above). The deck now drives the code as the core does. How far the routed logic's port skews its bits has not been measured, and no bench simulates it.

## Closed loop on the carry

`make loop_carry` runs the closed loop at ss_cold with the whole core on transistors, the drawn TDC's extraction and the shipped logic in d_cosim, with skip_cal, band 5, dac_preset 49, trim 3, ki_acq 10, ki_fine 13 and band 5's mantissa 7, as the slope count would set them. The reference runs at 80.5 MHz, where lock falls on codes 63 and 64, and the run holds 30 cycles after lock with no phase step. The target fails unless codes 63 and 64 are both held in lock and dj_pp_ps is at most 60 ps. The eight periods start about 450 ps slow.

| DAC | Codes in lock | dj_pp_ps | Widest cycle spread | CPU-s |
|---|---|---|---|---|
| before (a3037b7) | 63, 64 | 72.12 | 71.6 ps, cycles at code 64 | 1759 |
| now (7991d8f) | 62 to 64 | 50.03 | 49.4 ps, cycles at code 62 | 1801 |

Both runs held 32 locked cycles (run folder build/runs/loop/carry_ss_cold of each commit's worktree). Before the fix the widest cycles (64.0 to 71.6 ps) were those printed at code 64 just before the code returned to 63. Now the cycles at codes 63 and 64 spread 8.2 to 30.7 ps, and the widest are those at code 62, where the fine gear's dither over three codes leaves 30 to 52 ps of eight-period error. The first run of the target, at 81.32 MHz with dac_preset 55, locked on codes 68 to 70 (39.94 ps), which is how its reference came to be 80.5 MHz.

## In CI

The clean-clone CI run of 2ea0962, the first with this DAC to pass, held every row that the run of
be77075 held, at every corner. The closed loop at 100 MHz spread 27.66, 23.10, 45.12, 24.63 and
37.96 ps (tt, ss_hot, ss_cold, ff_cold, ff_hot) against 26.37, 32.53, 27.47, 25.35 and 38.26 ps
before. At ss_cold the search on the core now trims to 5 instead of 6, and the fine gear (ki_fine 10)
dithers over codes 27 to 29, none a carry, with cycles of 34 to 35 ps of spread at code 27. The
model's bandwidth at 75 MHz and 40 ps rose to 9.68 MHz at ff_cold (8.66 before) and its peaking to
1.24 dB (0.50), both inside their rows.
