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
