# TDC sign outside the select window

The start latch in refbuf is set by the ring's rising edge while sel is high and cleared half a reference period later by the reference's falling edge. A reference edge that comes before the window therefore meets a cleared start and reads few ones, and one that comes after the window meets a held start and reads many ones. We check here that neither case folds back to the other side of the transfer curve.

## Bench

benches/tdc_window.sp places refbuf and tdc on transistors with inj_en high, cal low, the trim code that the calibration-path search finds at the corner, and the tap bias from a diode pair at 35 uA. The reference runs at 100 MHz through 50 ohm with 100 ps edges. The ring and sel are emulated by pulse sources through 50 ohm. Every reference period carries a burst of five ring periods (1.25 ns) whose fourth rising edge stands for the divider's eighth edge, with sel rising 210 ps after the ring's falling edge before it and falling 225 ps after it, as div8 places the window at tt. The ring is low between bursts, so its phase can move from one offset to the next.

The offset is the time from the reference edge to the ring's eighth rising edge at the ports, negative when the ring is early (ring fast). At -600 ps and beyond the window has closed before the reference arrives, and at +600 ps and beyond it has not yet opened. The count is the number of ones in q0..q7, read 3 ns after tdc_stop rises. The start lead is tdc_stop minus tdc_start at mid-rail.

Note that the emulated ring does not follow mux_out, so mux_out in this bench is not what the closed loop would give. Only the TDC outputs are read.

## Results

Schematic, `make tdc_window`, with the refbuf whose start goes through a copy of the multiplexer (see refbuf_loop_zero.md). At tt with trim code 8:

| Offset (ps) | Start lead (ps) | Count | q8 |
|---|---|---|---|
| -900 | 1044 | 8 | 1 |
| -600 | 744 | 8 | 1 |
| -300 | 444 | 8 | 1 |
| -100 | 244 | 7 | 1 |
| 0 | 144 | 6 | 1 |
| +100 | 46 | 5 | 1 |
| +300 | -155 | 3 | 0 |
| +600 | -456 | 1 | 0 |
| +900 | -756 | 0 | 0 |

The count falls monotonically with the offset and the sign is right on both sides of the window, so there is no fold-back. At every late offset tdc_start is low when the stop arrives, and at every early offset it is high.

At zero offset the start leads the stop by 144 ps, because the emulated ring enters refbuf without the reference buffer's delay, while tdc_stop follows the reference through it. The start and stop paths after that are copies of each other. For the same reason +600 ps reads 1 rather than 0, with the start 456 ps behind the stop, on the q0 threshold. The late reading reaches 0 at +900 ps.

Every corner gives the same picture, counts 8 at -300 ps and earlier and 0 at +900 ps, q8 high up to +100 ps and low from +300 ps, and `monotonic = 1`:

| Corner | Trim | Count at -100, 0, +100, +300, +600 ps | CPU (s) |
|---|---|---|---|
| tt | 8 | 7, 6, 5, 3, 1 | 82 |
| ss_hot | 12 | 6, 6, 5, 4, 2 | 80 |
| ss_cold | 3 | 6, 6, 5, 4, 2 | 68 |
| ff_cold | 5 | 7, 6, 5, 3, 0 | 67 |
| ff_hot | 12 | 7, 6, 5, 3, 0 | 71 |

## Running

`make tdc_window` first runs the trim search at the corner in CORNER (tt by default), then the bench with that code in build/runs/fold/tdc_window_CORNER. It prints the lines above as `count_ring_early_600 = 8`, `q8_ring_late_600 = 0` and `start_lead_ps_aligned = 144.2`, followed by `monotonic = 1`.
