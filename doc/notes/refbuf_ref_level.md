# Ring delay following the reference level

## Cause

The first multiplexer was an AOI22 (mux_b = not(ref.pass + ring.stay)) followed by the output inverter. Its pull-up network put the ring's device in series with the pair of PMOS devices gated by pass and by ref. Outside the window pass is low, so the ring's falling edge was pulled through one PMOS while the reference was high and through two in parallel while it was low. Each ring period that fell in the reference's high half was therefore longer than one in its low half. In the closed loop with every block on transistors at tt, the eight output periods in lock split into two groups of about 1270 ps and 1227 ps, about 45 ps of deterministic jitter.

The run that showed it in isolation is benches/refbuf_levels.sp at tt (schematic, band 5, code 62, injection off), which sorts the ring's edges by the reference level at the time.

| Edge, ring to mux_out | Reference high (ps) | Reference low (ps) | Difference (ps) |
|---|---|---|---|
| Rising | 129.4 | 120.4 | 9.1 |
| Falling | 170.1 | 130.3 | 39.8 |

## Fix

The AOI22 was replaced by two tri-state inverters on mux_b with the same eight devices. The ring's side is enabled by stay (NMOS) and pass (PMOS) and keeps its data devices next to mux_b. Because its enable gates are static outside the window, its internal nodes stay at the rails. The reference's side is enabled by pass and stay with the enable devices next to mux_b, so its data nodes are isolated from mux_b while it is off and the ring sees the same load at either reference level. The ring's PMOS enable is 8 µm, which keeps the falling delay at the value that the old gate had with both pull-ups on. The ring's NMOS enable is 3.2 µm, which puts the ring's rising delay within 1 ps of the reference's delay when injecting. The window still closes make-before-break, because stay rises before pass falls. The block still has 59 MOSFETs.

After the fix, at the same deck, corner and settings:

| Edge, ring to mux_out | Reference high (ps) | Reference low (ps) | Difference (ps) |
|---|---|---|---|
| Rising | 116.0 | 115.9 | 0.13 |
| Falling | 129.6 | 129.7 | -0.12 |

The free-running ring at band 5, code 62 went from 834 MHz to 855 MHz, because the slow falling edge in the reference's high half is gone. The band and code of mk/refbuf.mk were moved to 5 and 40 (ring at 811 MHz), where benches/window.sp at tt gives ring to mux_out delays of 118 ps rising and 132 ps falling, a reference to mux_out delay of 118 ps and a start to stop skew of 5 ps.
