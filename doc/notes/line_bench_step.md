# Line bench time step a million times too long

## Cause

The band bench sets the time step of each run from the frequency of the band's code 0, which it keeps in MHz. The step was written as 20e-3 / f, which gives tens of microseconds instead of a fiftieth of a period. ngspice then chose the step from its truncation error alone. The ring came out slow by up to 2 %: band 7 at code 0 read 928 MHz at tt, against 948 MHz with the step set right (line bench, tt, schematic, first line and DAC). The error also varied from band to band by about 1 %, which showed up as scatter in the band ratios.

## Fix

The step is now 20e-9 / f, fifty steps a period. To keep the CPU time where it was, each run measures five periods from the second rising edge instead of six from the third, and lasts eight periods instead of ten and a half. Over the whole band table at ss_cold, the frequency from rising edges 2 to 7 differs from that of edges 3 to 9 by at most 0.33 % at the same step. Run side by side at tt on the same loaded machine, the old bench took 263 CPU seconds and the new one 247.
