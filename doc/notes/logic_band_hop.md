# Band hop with the ring running free

## Cause

The first band hop moved the code by a step predicted from the band search's counts, with injection
kept on, so the whole error of the prediction went into the next injected period. On the
testbench's concave plant the chords through two counts missed the step by 8 codes, about 175 ps
(`make logic_smoke`, case band hop). In the model on the block benches of every corner (`python3
sim/model.py --corner C`) the same rule landed 95 to 500 ps off, and a hop into a band that was
never counted reused the other pair's step. Landing inside about 60 ps needs the frequency ratio of
the two bands at the rail to within about 0.6 %. A 64-cycle count resolves 1.6 %, and even 512-cycle
counts of both bands at three codes left 100 to 150 ps for the counted pair (a script on the model's
band tables), so no prediction from band search counts lands inside the jitter budget at every
corner, and bands that were never counted are further off.

## Fix

The hop no longer depends on the prediction landing. On the band change the logic turns injection
off (state 10, hop) and keeps `locked` and `gate_en` high. The ring then runs free: all eight
periods of a cycle are equal and each is off by an eighth of the landing error, and the TDC reads
the phase that the error builds up instead of the error itself.

| Edge after the band change | Action |
|---|---|
| 1 | none, the code was captured with injection on |
| 2 | deadbeat: the first free reading is one cycle of the landing error, and five acquisition steps take it off |
| 2, reading at 0 or 8 | the same step in the direction the reading gives, then a 64-cycle count of the divided clock and a code shift of three quarters of what it asks for on the kept band's slope, because saturated codes can't be read once the phase folds |
| 3 on | walk: a proportional term of 1.5 acquisition steps (2.5 at full scale) on the phase and a quarter step of integral, until the phase has stayed inside the TDC's range for 15 edges and then crosses zero from late to early, or has stayed at count 5 for 8 edges |
| crossing plus one | injection back on, code at the integrator, acquisition gear re-centres |

Injection resumes about three and a half cycles after the crossing, so the ring edge is then a
little early and the first injected period is lengthened rather than cut short. The hop gives up
after 256 cycles, which is a loss of lock. Hops are made 16 codes from the top rail and 8 from the
bottom one, where the DAC step is largest.

The count, the deadbeat and the walk each prepare their own updates for every count, and the gear
only picks a set before the captured count picks a level, so the half-cycle path is a selection as
before.

While this was built the code shift from the count was added to the integrator as an unsigned
value, so a shift down moved the code up to the rail (model, tt, ramp case). It is now
sign-extended.

## Result

In the testbench's hop case the ring runs free for 20 cycles and a hop step written 42 codes short
runs the count and comes back after 132 (`make logic_smoke`). The model's figures by corner are in
doc/notes/model_band_hop.md.
