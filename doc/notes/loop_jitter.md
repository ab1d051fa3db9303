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
