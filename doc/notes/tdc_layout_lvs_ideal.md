# TDC schematic holds elements that LVS can't match

LVS of the drawn TDC against blocks/tdc.spice stops before netgen runs
(`signoff run signoff/tutvane_tdc.toml --only lvs`):

    fail tdc: the schematic holds ideal elements, which can't be drawn: Xcell1/Cmid, Xcell2/Cmid, ...

## Cause

The schematic carries its estimated wire loads as plain capacitors (Cmid in both tap cells, and Ctap1 to
Cvtp in the top level), 32 in all. They stood in for the wiring while the block was schematic only. The
stop delay's 10 fF MIM (XCclk) on clk_b is a kit device, but the layout has no MIM.

## Fix

The stop delay's MIM is now a MOS gate capacitor (XCclk, an nfet with source, drain and body on vss),
which the layout draws. The wire loads leave blocks/tdc.spice, since the extraction now holds the real
ones. Until they do, we check LVS against a copy of blocks/tdc.spice without its C lines, which matches
uniquely (207 devices and 120 nets after parallel fingers are merged).
