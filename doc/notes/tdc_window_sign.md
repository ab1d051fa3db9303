# TDC sign outside the select window

The start latch in refbuf is set by the ring's rising edge while sel is high and cleared half a reference period later by the reference's falling edge. A reference edge that comes before the window therefore meets a cleared start and reads few ones, and one that comes after the window meets a held start and reads many ones. We check here that neither case folds back to the other side of the transfer curve.

## Bench

benches/tdc_window.sp places refbuf and tdc on transistors with inj_en high, cal low, trim code 6 and the tap bias from a diode pair at 35 uA. The reference runs at 100 MHz through 50 ohm with 100 ps edges. The ring and sel are emulated by pulse sources through 50 ohm. Every reference period carries a burst of five ring periods (1.25 ns) whose fourth rising edge stands for the divider's eighth edge, with sel rising 330 ps after the ring's falling edge before it and falling 285 ps after it. The ring is low between bursts, so its phase can move from one offset to the next.

The offset is the time from the reference edge to the ring's eighth rising edge at the ports, negative when the ring is early (ring fast). At -600 ps and beyond the window has closed before the reference arrives, and at +600 ps and beyond it has not yet opened. The count is the number of ones in q0..q7, read 3 ns after tdc_stop rises. The start lead is tdc_stop minus tdc_start at mid-rail.

Note that the emulated ring does not follow mux_out, so mux_out in this bench is not what the closed loop would give. Only the TDC outputs are read.

## Results

Schematic, benches/tdc_window.sp, tt:

| Offset (ps) | Start lead (ps) | Count | q8 |
|---|---|---|---|
| -900 | 1049 | 8 | 1 |
| -600 | 749 | 8 | 1 |
| -300 | 449 | 8 | 1 |
| -100 | 250 | 7 | 1 |
| 0 | 150 | 6 | 1 |
| +100 | 51 | 5 | 1 |
| +300 | -156 | 3 | 0 |
| +600 | -458 | 1 | 0 |
| +900 | -758 | 0 | 0 |

The count falls monotonically with the offset and the sign is right on both sides of the window, so there is no fold-back. At every late offset tdc_start is low when the stop arrives, and at every early offset it is high.

At zero offset the start leads the stop by about 150 ps, because tdc_stop follows the reference through the buffer (about 257 ps from ref_in) and tdc_start follows the ring through one gate (about 115 ps). These delays match the two paths into mux_out, so the TDC zero is where both edges reach mux_out together. For the same reason +600 ps reads 1 rather than 0. The start then lags the stop by 458 ps, which is on the q0 threshold (-453 ps to -462 ps in benches/tdc_transfer.sp at tt). The late reading reaches 0 at +900 ps.

## Running

`make tdc_window` runs the bench at the corner in CORNER (tt by default) in build/runs/fold/tdc_window_CORNER and prints the lines above as `count_ring_early_600 = 8`, `q8_ring_late_600 = 0` and `start_lead_ps_aligned = 150.45`, followed by `monotonic = 1`.
