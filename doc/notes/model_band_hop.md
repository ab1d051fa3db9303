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

## Attempt 4: the ring runs free through the hop

A hop inside the budget needs the two bands' frequency ratio at the rail to about 0.6 %, which no
count of a practical length gives for every pair (doc/notes/logic_band_hop.md). So the logic now
turns injection off with the band change and keeps the gate open. The eight periods of a free
cycle are all equal, the TDC reads the phase, a deadbeat step or a 64-cycle count of the divided
clock corrects the frequency, and a proportional-integral walk brings the phase back before
injection resumes on a crossing from late to early. On the block parameters from before the line's
weighted capacitors (model cases of sim/model.py on the parameter files it wrote then, run folder
build/runs/logic/dev) every 100 MHz ramp passed, but the walk resumed injection with the phase still
moving: at tt the hop from band 5 to 4 resumed at −202 ps and the error reached 641 ps in the
cycles after.

## Attempt 5: a frequency detector in the walk

Inside the TDC's range the change of the count from one edge to the next was taken as the
frequency error and half of it removed each edge, and outside the range the walk drove the code
by its proportional term alone. Without integral action outside the range the walk could not
follow the ramp, and with a small integral added there it still lost lock at 0.32 of the ramp at
ss_hot and 0.46 at ss_cold, and at the end of the ramp at tt (the same parameter files, 100 MHz).
This was dropped.

## Attempt 6: a settled walk

The walk's proportional term is 1.5 acquisition steps inside the TDC's range and 2.5 at full scale,
with a quarter step of integral, and injection resumes only after the phase has stayed inside the
range for 15 edges, or has stayed a tap early for 8. A saturated first reading takes the deadbeat
step in the direction read before the count, and the count's shift is three quarters of what it
asks for, because the band hopped to can be a third steeper than the kept band. Hops are made 16
codes from the top rail and 8 from the bottom one, and the hop carries the kept band's acquisition
mantissa to the new band by the band ratio. Two more variants were tried in the same runs and
dropped: a 32-cycle count (lock lost in the ff_cold ramp on both parameter sets) and a beat
measurement that timed one turn of the phase instead of counting (a short output pulse of 44.7 %
at ff_cold).

With the line's weighted band capacitors, from the ramp case of the model bench at 100 MHz
(`build/model/obj_dir/tutvane_model +params=build/runs/logic/model/C/model_params.txt +case=ramp
+ref_mhz=100 +ramp_us=20`, parameters from `python3 sim/model.py --corner C --out
build/runs/logic/model/C`), the hops were:

| Corner | Hop | Free cycles | Largest error while free (ps) | Phase when injection resumed (ps) | Largest error in the 16 cycles after (ps) |
|---|---|---|---|---|---|
| ss_hot | band 7 to 6 | 22 | 44 | −54 | 90 |
| ss_hot | band 6 to 5 | 22 | 165 | −68 | 152 |
| ff_cold | band 2 to 3 | 125 | 446 | −25 | 23 |
| ff_cold | band 3 to 4 | 132 | 868 | −55 | 32 |

tt, ss_cold and ff_hot made no hop in their ramps. No output pulse fell below 45 % (the narrowest
was 45.7 % at ff_cold) and lock and the gate were held through every ramp, so model_checks holds
at every corner.

## Status

The hops keep the output on, but they do not land inside the jitter budget, and at ff_cold the ramp
no longer passes. While the ring runs free each output period is off by an eighth of the largest
error in the table, up to 108 ps at ff_cold, where the hop from band 3 to 4 goes to a band the
search never counted and its predicted step is 35 codes short. The first injected period after a hop
is up to 68 ps long, and the re-centring that follows reaches 152 ps at ss_hot. The ramps at 75 MHz,
which the model bench does not run (same command with +ref_mhz=75), hold lock everywhere but miss
the 60 ps error limit at the end of the ramp at tt (67.3 ps) and ss_cold (61.5 ps), where the code
has drifted into the steep end of its band without a hop.

On the blocks and logic of main at ed7d0d2 (`make model CORNER=ff_cold`, run folder
build/runs/model/ff_cold, model), the ff_cold ramp at 100 MHz hops from band 2 to 3 and then from
band 3 to 4 at cycle 3013, 1.2 us before the ramp ends. That second hop's free walk swings the phase
by up to ±4.6 ns, and injection resumes after 151 free cycles, 28 cycles into the end check. The
check's 64 cycles then read up to 1004.9 ps and model_checks fails at ff_cold. The bench before its
block benches were shortened read 968.3 ps on the same blocks (run folder
build/runs/model/exp/old_ff_cold), so the failure came with the merged blocks and logic, not with
the bench. A hop started less than about 1.5 us before the ramp ends can't settle in time, whichever
corner makes it.

What would close this is a hop in steps that the fine gear can follow, which is a line change: a
band switch whose capacitor fades in over a few microseconds, or band steps small enough that a
predicted code lands within a few picoseconds. The free-running hop would then not be needed.
