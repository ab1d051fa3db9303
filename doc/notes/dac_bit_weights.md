# DAC step at the major carry

## Cause

In the first DAC every steering pair used the same 0.42/0.15 um PMOS, while the bit currents span 0.42 to 27 uA. The small bits then ran at a lower current density, their tails sat lower and their L = 2 um sources saw a larger drain voltage. At code 63 the DAC gave 0.66 uA more than at code 64, about two LSB of negative step. The run was the DAC bias testbench deck at tt, schematic.

## Fix

The steering devices now have a W/L that follows the bit weight (0.42/1.2, 0.42/0.6, 0.42/0.3 and 0.42/0.15 um for bits 0 to 3, then 0.84, 1.68 and 3.36 um wide at 0.15 um), so every tail sits at the same voltage. With the present bias (floor of 51 units, 17 units in the multiplier), the same deck shows the line's starve mirror rising by 2.1 uA from code 63 to 64 against a mean step of 6.2 uA, so the carry is still 0.66 LSB short but no longer negative.

The PMOS steering pairs were later replaced by switched NMOS sinks (see dac_steering_headroom.md). Their equal unit devices keep the carry monotonic, and the switches carry too little current for their width to matter.

The switch widths of bits 3 to 6 now follow the bit weight again (0.42, 0.84, 1.68 and 3.36 um at L = 0.15 um), for the gate charge that a carry throws into vsum rather than for the tails' level (dac_carry.md).
