# Band hops that land off target

## Cause

The ramp case locks at the corner and ramps supply and temperature to the opposite extremes over
20 us (`python3 sim/model.py --corner C`, run folder build/runs/model/C, model). When the integrator
nears a rail the logic hops to the neighbouring band and moves the code by a step interpolated from
the band search's counts. The model shows three ways for that step to miss.

| Run | Hop | Eight-period error after the hop | Result |
|---|---|---|---|
| ff_hot, before the line's tracking reference resistor | band 3 to 4 at code 123, second hop | −1465 ps | lock lost at 0.47 of the ramp |
| ff_hot, with it | band 3 to 4 at code 123, to code 55 | −409 to −494 ps | lock lost at 0.85 of the ramp |
| ff_cold, with it | fifth band change of the ramp, band 4 | | lock lost at 0.81 of the ramp |
| ss_hot, with it | band 6 at code 4 to band 5 at code 89 | +95 ps | lock held, five output pulses of 42.8 to 43.9 % |

The step comes from the chords of the two bands that the band search counted, and a hop to a band
that was not counted reuses it. In the first ff_hot run band 4 was never counted, and the second
hop of the ramp moved the code by the 2-to-3 step. The chords also miss the bend of the code map at
the rail, and each count over 64 reference cycles is 1.6 % of the frequency, about 160 ps of
eight-period error at 100 MHz. With about 83 ps of a 95 ps error in the injected period, the ss_hot
hop keeps lock but breaks the 45 % pulse width for the 20 cycles the acquisition gear takes to
re-centre. After a miss of 400 ps or more the TDC saturates and the logic declares loss of lock.

In the model, bands that were measured at code 64 alone take the shape of the nearest fitted band
and the far-end ratio of the nearest measured one, so the size of each miss is approximate.

## Status

Not fixed; the fix is in the logic. A hop inside the 45 % pulse limit needs its step to within
about 60 ps. Counting the band it moves to, at the rail, just before the hop, or counts over a
window about three times longer with the chord's bend taken out, would give that. A hop to a band
that was never counted should search again instead.
