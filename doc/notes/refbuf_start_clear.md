# TDC start never cleared

## Cause

In the first cut the start latch was cleared only through its complementary pull-up, a stack of three 0.84 µm PMOS devices. The clear pulse from the reference's falling edge lasted about 200 ps, and in that time start_b rose to 0.8 V and fell back, so tdc_start stayed high from the first window onwards. The TDC would then have read every later reference edge as a late ring.

The run that showed it was benches/window.sp at tt (schematic, band 4, first cut of refbuf), where the measurement of the start edge found no rising edge after the first window.

## Fix

A 1.5 µm PMOS now pulls start_b up directly while clear_b is low, and the pulse is stretched to about 300 ps by two 0.5 µm channel inverters. The complementary network stays at minimum size and only holds the node. The clear device is ratioed against the set stacks and loses to them, so a ring edge inside a window that is still open at the reference's falling edge sets the start as before. With the fix, tdc_start rises once per window and falls about 250 ps after the reference's falling edge in the same run.
