# Select window opened after the eighth edge

## Cause

The first cut of the window gate used minimum-width devices in its four-high PMOS stack and a 0.5 µm channel inverter for delay. In benches/window.sp at tt (schematic, ring near 800 MHz) the window opened 660 ps after the ring's falling edge and closed 560 ps after the eighth rising edge. At a half period of 625 ps the window therefore opened 40 ps after the edge that it was meant to enclose, and injection could never happen.

## Fix

The stack was widened to 1.68 µm, the latch that records count0 on the low phase was made faster, the delay inverter went back to minimum length and the toggle cell's output pull-up was doubled. The same bench now gives an opening delay of 339 ps and a closing delay of 339 ps, with 412 ps left to the next falling edge.
