# TDC schematic holds elements that LVS can't match

LVS of the drawn TDC against blocks/tdc.spice stops before netgen runs
(`signoff run signoff/tutvane_tdc.toml --only lvs`):

    fail tdc: the schematic holds ideal elements, which can't be drawn: Xcell1/Cmid, Xcell2/Cmid, ...

## Cause

The schematic carries its estimated wire loads as plain capacitors (Cmid in both tap cells, and Ctap1 to
Cvtp in the top level), 32 in all. They stood in for the wiring while the block was schematic only. The
stop delay's 10 fF MIM (XCclk) on clk_b is a kit device, but the layout has no MIM.

## Fix

The wire loads leave blocks/tdc.spice, since the extraction now holds the real ones. The MIM is replaced
by a MOS gate capacitor, which the layout draws like the replica loads XL1 and XL2.
Until both changes are in the schematic, we check LVS against a copy with the C lines and XCclk taken
out, which matches uniquely (191 devices and 111 nets after parallel fingers are merged).
