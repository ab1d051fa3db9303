# Clock gate: duty cycle lost to the output stage ratio

The output stage of the buffer was first sized at 9/20 um (n/p), which gave 158 ps rising and 113 ps falling edges into 250 fF. It was widened to 12/32 um for faster and more even edges, and the gate bench (benches/gate.sp, tt, schematic) then printed duty_pct = 53.2 and min_pulse_pct = 46.6, against 51.6 and 48.2 before.

The higher p/n ratio of the last stage made the output rise about 22 ps sooner after the clock than it falls. The clock at the gate's input already has 51.5 % duty from its driver, so the extra skew went straight into the narrow low pulse.

The fix restores the balance in the stage ahead of it. The second inverter went from 3.8/8.4 um to 3.2/9.6 um, so the rising and falling delays through the chain are now 241 and 243 ps at tt. The output edges stay at 109 ps rising and 89 ps falling, and the same bench prints duty_pct = 51.7 and min_pulse_pct = 48.1.
