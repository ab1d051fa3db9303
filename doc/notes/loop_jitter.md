# Deterministic jitter of the closed loop

In an MDLL the eight periods of a reference cycle add up to the reference period, because the cycle
ends on the injected edge. If the ring's own eighth edge would have arrived e late (e is the
eight-period error, positive when the ring is slow), the seven free periods are each about e/8 long and
the injected period is short by the rest. The spread of one cycle's periods is therefore |e|, and the
deterministic jitter over the locked window is set by the largest error that any locked cycle sees. The
loop bench prints e for every cycle, measured at the multiplexer between the ring node's rising edge
inside the select window and the reference's rising edge at refbuf's internal `ref` node, next to the
cycle's TDC count, DAC code, spread and injected period.

## The first loop at tt

The run that gave the 56.9 ps of the first sign-off was repeated with the per-cycle log (benches/loop.sp
as it was then, with the select and internal reference nodes written out, tt, transistors, band 5,
dac_preset 41, 96 cycles, run folder build/runs/loopbench/base_tt). It reproduced lock_cycles = 32 and
dj_pp_ps = 56.88. The cycles around lock read:

| Cycles | Code | Error (ps) | Spread (ps) | Injected period (ps) |
|---|---|---|---|---|
| 48 to 63, lock run | 50 to 52, mean 51.0 | −17 to +38 | | |
| 64, lock declared, gate opens | 51 | −17 | 19 (six periods) | 1237 |
| 65 to 69 | 50, 51 | +45 to +55 | 47 to 57 | 1204 to 1213 |
| 70 to 73 | 52 | +13 to +16 | 19 to 23 | 1233 to 1237 |
| 74 to 95 | 52 and 53 in turns of five cycles | −8 to +17 | 6 to 23 | 1234 to 1254 |

### Lock hand-over

This is confirmed. The logic loaded the integrator with the mean code of the 16-code lock run, 51.0,
while the fine gear later settled on 52 and 53, so the handed-over code was about 1.5 codes (33 ps of
eight-period error) slow. The ring ran 45 to 55 ps slow in cycles 65 to 69, their injected periods were
1204 to 1213 ps against 1246 to 1261 ps for the others, and cycle 66 alone sets the 56.9 ps. The
acquisition gear's limit cycle is not symmetric about the threshold with two cycles of latency, so its
mean code is not the lock code. The fine gear at a quarter step a cycle then took until cycle 74 to
reach 53. From cycle 70 on, the spread over all cycles is 23.4 ps.

### Fine gear

The log does not show the fine gear itself walking over 50 to 53. In this logic it moves the
integrator by ki_fine/16 = 1/4 LSB a decision with no proportional term, so the code changes by one step
at a time. From cycle 74 the code sits on 53 for five cycles (error −6 to −8 ps) and on 52 for five (+13
to +17 ps), which is a swing of one step (W = 1, δ = 22 ps). The climb from 50 to 53 is the hand-over
above. The two updates of latency do show as the five-cycle dwell, since the integrator keeps moving
for two decisions after the code has crossed, but the code never leaves its two values. A one-step
swing gives 7Wδ/8 = 19 ps by the budget's rule, and the run shows 23 ps over the cycles after the
hand-over.

## The second logic at tt

The logic now loads the integrator with the lock run's mean, then lets the fine gear settle with the
clock gate closed, and declares lock only after 16 cycles on two adjacent codes. The fine gear updates
every second cycle, so each decision judges the code in force. With that logic and the line's new DAC
(`python3 sim/loop.py --corner tt`, transistors, run folder build/runs/loopbench/tt2, band 5, preset
26, trim 8), lock came at cycle 81, and the fine gear before it dithered on 36 and 37 with errors of
−22 to +2.6 ps.

The largest spread of the locked window now comes from opening the gate. At the same code 37, the error
was −20 to −22 ps before lock and +9 to +35 ps in the cycles after `gate_en` rose (cycles 84 to 88), so
the open gate slows the ring by about 35 ps over eight periods, four to five ps a period. The fine gear
needed seven cycles to move the code up to 38, and cycle 83 spread 38.4 ps. That sets dj_pp_ps = 42.97,
while the cycles from 88 on spread 17.5 ps at most. The first loop showed the same slowing
(doc/notes/loop_swaps.md), larger before cgate's clock was buffered.

At 75 MHz (build/runs/loopbench/tt_75, band 3, preset 31, trim 8) dj_pp_ps is 56.98, and here the
steady dither sets it. The code dithers on 39 and 40, with errors of +23 to +28 ps at 39 and −36 to −37
ps at 40, so the step between these two codes is about 64 ps of eight-period error, against the band's
mean of 40 ps a code from the line bench. Code 40 is 0101000 and 39 is 0100111, so this is the DAC's
step at bit 3.
