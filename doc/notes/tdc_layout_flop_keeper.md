# Extracted flop keeps its previous reading

On the extracted TDC the offset bench never finds the q4 threshold. With
`signoff sim build/runs/tdclayout/tdc_work.toml tdc --corner tt --samples 2` (the sign-off configuration
with the C lines taken out of blocks/tdc.spice, the dac cell and the tdc bench added) every conversion
reads q0..q8 as 011100001: q0 stays low while q1 to q3 are high, and q4 stays low up to a skew of +124 ps
at trim 8 and down to trim 0. The same bench on the schematic (`--schematic`) reads 111110001 at zero
skew and gives offset_trim_ps of 1.02 and 3.07 ps.

## Cause

Each conversion starts from the flop's last reading, which is 0 after the bench's clearing stop. When the
clock rises, y must stay high, but the keeper XE1 still has qb high on its gate, so it pulls y down
through the clocked foot XB3 while XC2 and XC3 are pulling qb down. In the extraction y carries 2.3 fF of
wiring and qb 2.6 fF (0.65 fF and 0.53 fF of it to clk), and the keeper wins. A deck of one conversion
at +100 ps of skew on the extraction (build/runs/tdclayout/q0debug, tt, 35 uA) shows tap 1 crossing 725 ps
before the flop clock, y of flop 0 at 0 V and q0 low 4.4 ns later. With XE1 narrowed to W=0.42 by hand in
the same netlist, q0 reads high, but y is left at 1.0 V.

## Fix

The keeper's gate now comes from an inverter on y (XE2, XE3 in tdc_tspc), so the keeper is off while y
is precharged and only turns on once y falls. The drawing gives the inverter's output yb its own track
in the flop row, and the keeper and output inverter nmos share one diffusion. The flop is 7.85 um wide
and the block 105.7 um by 16.5 um (1742 um2). DRC is clean and LVS matches uniquely with 225 devices
(`signoff run signoff/tutvane_tdc.toml --only drc,lvs,pex`).
