# Stand-in timing in the closed loop

The behavioural stand-ins in model/standins/ close the loop around the real logic before the blocks are on transistors. Four faults in them stopped the loop from locking or made its figures wrong. Each was found with `python3 sim/loop.py --stand-in refbuf,line,dac,tdc,div8,cgate` at tt.

## Ring period locked to the time grid

The first line stand-in switched its stage currents with a step function of the input. At the deck's 25 ps maximum step the ring period then stuck to a multiple of the time step, and codes 60 to 70 all gave 783.65 MHz. The solver only saw the switching at its own time points, so it never shortened a step around an edge. Every signal path in the stand-ins is now a tanh of the input (gain 6/V in the line stages, 20/V elsewhere) into an RC, which the truncation-error control can follow. Step functions are kept only on static controls (band, trim, DAC bits into a 1 ns RC).

Note that the ring period can still stick for a few codes at the default tolerances. In the same ring bench at a 25 ps maximum step, codes 63 and 64 gave the same frequency and code 65 jumped by 4 MHz, while `trtol=1` with `reltol=1e-4` gave even steps of 1.2 MHz a code. The loop still sees the right sign, but the stick adds to dj_pp_ps, and the same can happen on transistors.

## XSPICE default delays

`d_dff` takes its output delay from `rise_delay` and `fall_delay`, which default to 1 ns, and not from `clk_delay`. The divider stand-in counted one ring period late and its window never met the reference. The bridges have the same default. Every XSPICE model in model/standins/ and in the deck now sets its delays, at 1 to 20 ps.

## Glitch on the divider restart

After a restart the divider stand-in clocks its counter from ref_sync until the first reference edge, then hands back to the ring. The hand-over passed through a 1 ps low state, which counted as an extra edge and moved every later window by one ring period. The reference path now lets go 20 ps after the ring path takes over, while both are high.

## TDC hold re-tracking

The TDC stand-in holds the difference of two 1 V/ns ramps while the stop ramp is between 0.6 and 0.8 V. When the stop fell the ramp passed back through that range on its way down, and the hold tracked the discharge. A start 20 ps early read as 136 ps late. The tracking is now also gated by the stop being high.
