# Compare in a port connection read as zero by Icarus

## Cause

The lock-entry gear first reached the filter as `.entry(state == STATE_ENTRY)` in the instance in
tutvane_logic.sv. Verilator built it as written, but Icarus Verilog 13.0 held that input at 0 while
the state was in entry, so the filter never took the entry steps. The logic testbench then failed
367 checks (`make logic_smoke`), with lock entry stepping the DAC on the acquisition sizes and
running into the lock time-out in every case. A port named `entry` connected to a plain wire passes
the testbench, so the name is not the cause.

## Fix

The compare is assigned to a wire of its own (`entry_gear`), and the instance connects the wire.
The other decoded states already reach their blocks the same way (`band_enable`, `trim_enable`), so
we keep to that for every input of an instance.
