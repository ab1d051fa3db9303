# TDC trim load had a large idle capacitance

The first trim load was four NMOS gate capacitors with the gate on the trim bit and source and drain on tap 5. Their junctions and overlaps stayed on the tap at every code, so the centre cell took 386 ps at code 0 against 155 ps for a plain tap (benches/tdc_tap.sp, tt, schematic).

We turned the devices round. Each bit is now a PMOS with its gate on the tap, source and drain on the bit and its well at vdd. A high bit inverts the channel while the tap rises from 0 to vdd - Vt, which covers the trip point, and a low bit leaves only the overlap on the tap. Code 0 then costs 152 ps against 99 ps for a plain tap, and the length of 0.5 um gives an LSB of 14.6 ps at tt and 40 uA.
