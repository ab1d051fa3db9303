# Line stalled by its own cross-coupling

## Cause

The first line had the cross-coupled inverters between the two sides tied straight to vdd and vss. With the DAC at code 0 the starve devices carry about 50 uA, while an unstarved 0.84 um PMOS sources several hundred. The latches therefore held every stage, and the closed ring sat at a fixed state (ring low, mux_out low) for the whole 40 ns transient. The run was the band testbench deck at tt, band 0, code 0, schematic.

## Fix

Each cross-coupled device now takes its current through the starve device of the side that it drives, so the pair shares that side's starved supply and can never overpower the starved edge. The pair was also cut to 0.42 um devices, because the latch slowed the unstarved ring by 6 % at 0.84/1 um. The ring has started at every band and code since (band testbench deck at tt, schematic).
