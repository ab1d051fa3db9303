# Clock gate: ring slowed when the gate opens

## Cause

In the closed loop the eight-period error moved by +27 to +50 ps at an unchanged DAC code as soon as
gate_en rose, and the fine gear needed 5 to 10 cycles to follow. That step set det_jitter at ss_hot
(doc/notes/loop_bench_corners.md, attempt 3). The supplies of the loop deck are ideal, and the NAND
already took its clock from the buffered clkd, so the coupling had to be a load on mux_out that
changes with the gate's state.

It was. Besides the clkb inverter, mux_out drove the gates of the four clocked devices of the two
C2MOS flops (XM1nc, XM2pc, XM3nc and XM4pc, 2.9 µm of gate in all). Each of them sits between its
output node and a data device. With the gate parked (en low) the data devices are off, the clocked
devices' sources float and no channel forms under them. With the gate open (en high) every data
device is on, the sources sit at a rail, and the clocked devices invert on every clock phase. Their
gate charge, about 4 fF in all, then adds to the 30 fF on mux_out, and the multiplexer's output
stage passes every ring edge a little later.

benches/gate_load.sp shows it on its own. It runs the whole core on transistors with the ring free
(injection off, the reference held low, band and code of mk/refbuf.mk, 250 fF on clk_out), asserts
gate_en at 40 ns and releases it at 70 ns, and prints the mean ring period over 12 periods in each of
the three stretches. shift_8_ps is eight times the open period minus the mean of the two parked ones.
`make gate_load CORNER=c` runs it.

## Fix

cgate now takes its clock through two inverters of its own (XMip and XMin, XMjp and XMjn). mux_out
sees only the first, whose load does not depend on anything behind it, and the second drives the
flops and the clkb inverter as the input did before. The first inverter has the same gate area as the
six devices it replaced, so the parked load on mux_out and the line's band table barely move. The two
inverters add two gate delays between mux_out and clk_out, which no figure depends on.

## Results

Schematic, run folders build/runs/loopckt/gate_load_CORNER (the first row with the earlier cgate,
build/runs/loopckt/gate_load_tt_old). Periods are mean ring periods in ps, edges are 20 to 80 % into
250 fF while the gate is open.

| Corner | Band, code | Parked | Open | Parked again | shift_8_ps | Rise, fall (ps) | CPU (s) |
|---|---|---|---|---|---|---|---|
| tt, earlier cgate | 4, 71 | 1242.8 | 1247.2 | 1241.7 | +39.5 | | 157 |
| tt | 4, 71 | 1248.7 | 1248.0 | 1247.6 | −0.7 | 71, 62 | 155 |
| ss_hot | 7, 23 | 1241.5 | 1240.6 | 1239.8 | −0.7 | 84, 80 | 174 |
| ss_cold | 6, 81 | 1246.6 | 1245.7 | 1245.1 | −1.3 | 91, 67 | 190 |
| ff_cold | 2, 56 | 1247.0 | 1247.0 | 1247.0 | +0.3 | 60, 46 | 182 |
| ff_hot | 3, 51 | 1264.3 | 1265.0 | 1265.1 | +2.0 | 65, 65 | 183 |

The earlier cgate slowed the free ring by 39.5 ps over eight periods at tt, which matches the step seen
in the loop (+35 ps). With the input stage the gate moves it by 2 ps at most. The ring's period
drifts by about 1 ps over the run as the DAC settles, which is why the two parked stretches are
averaged.

`make gate` (benches/gate.sp with sim/gate_pulse.py, schematic, run folders build/runs/loopckt/gate_CORNER):

| Corner | min_pulse_pct | duty_pct | power_mw | CPU (s) |
|---|---|---|---|---|
| tt | 47.8 | 52.2 | 1.10 | 27 |
| ss_hot | 48.9 | 51.0 | 1.00 | 29 |
| ss_cold | 46.1 | 53.8 | 0.97 | 28 |
| ff_cold | 47.3 | 52.5 | 1.19 | 31 |
| ff_hot | 48.1 | 51.8 | 1.25 | 29 |
