# Ring period against the time step

## Cause

The first model line bench measured the ring at ngspice's default reltol (1e-3) with 50 steps a
period, as benches/line_bands.sp does. Band 5's curve at tt then did not bend the way the DAC's
current does: codes 32 to 64 gave 51.2 MHz and codes 64 to 96 gave 51.6 MHz, where the first should
be the larger. The model takes its DAC step from the slope of that curve, so an error of this size
goes straight into the loop gain.

A copy of benches/model_line.sp with a fixed job list (band 4, codes 64 and 65, tt, schematic)
measured the ring with three settings and three maximum steps:

| Setting | T/20 (MHz) | T/40 (MHz) | T/25 (MHz) | Code 64 to 65 (MHz) |
|---|---|---|---|---|
| default reltol | 701.7 | 715.5 | 708.3 | 3.3, 1.4, 2.8 |
| reltol 1e-4 | 720.3 | 720.3 | 720.3 | 1.0, 1.0, 1.0 |
| reltol 1e-4, trtol 1 | 721.0 | 721.0 | 721.0 | 1.0, 1.0, 1.0 |

At the default the period follows the step by up to 2.6 %, and one code's step reads anywhere from
1.4 to 3.3 times its true size. At reltol 1e-4 the period no longer depends on the step.

## Fix

benches/model_line.sp runs at reltol 1e-4 with 25 steps a period, and measures four periods after
three. benches/line_bands.sp and the loop deck still run at the default, so their frequencies sit
up to about 2.6 % low and their code steps are not to be trusted one code at a time.

## Start-up of the ring

The ring does not start at its settled period. A copy of benches/model_line.sp with band 4 at code
64 held for 19 periods (tt, schematic, run folder build/runs/model/exp/probe) gave these rising
edge to rising edge periods:

| Periods | 1 | 2, 3 | 4, 5 | 8, 9 | 14, 15 | 16, 17 |
|---|---|---|---|---|---|---|
| ps | 1252.0 | 1258.0, 1254.4 | 1259.5, 1255.7 | 1260.8, 1256.7 | 1261.9, 1257.4 | 1262.0, 1257.4 |

Odd and even periods differ by about 4.5 ps, because the divider's first stage loads the ring
differently on alternate edges, so we always measure two periods together. The pair then still
grows by about 0.28 % over the first fifteen periods, so the bench, which measures periods 2 and 3,
reads the ring about 0.28 % fast. That is close to two DAC codes in the lock code, and nearly the
same at every code of a band, so the slopes and the gains taken from them move far less. Waiting
for the settled ring would cost about four more periods a job, which doubles the bench, so the
bench keeps the early pair and the lock codes carry this offset.

