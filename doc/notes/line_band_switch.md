# Band switches of the wrong polarity

## Cause

The first band banks used an NMOS from each capacitor to vss with its gate on the band bit. That switches the capacitors in when a bit is high, so band 7 would have been the slowest band, against the rule that band 7 has every switch off. Inverting the three bits inside the line would have cost six more devices than its budget allows.

## Fix

Each capacitor is now returned to vdd through a PMOS whose gate is the band bit. A low bit switches its capacitor in, so band 0 carries all of them and band 7 none. The PMOS is about 2.5 times weaker than an NMOS of the same width, so switch widths were doubled (1, 2 and 4 um for the three bits). The band testbench deck at tt (schematic) shows the frequency rising with the band number.
