# TDC stop delay followed the passives

The stop delay had one replica cell with small gate loads and a 10 fF MIM (XCclk) on the first
clock inverter. The MIM moved with the passives' corner and not with the transistors, so at the
crossings the trim search on the core's calibration path ended on its rails (0 at ss_cold_lowrc,
15 at ff_hot_highrc, doc/notes/refbuf_crossings.md) and the logic would have declared cal_fail.

## Design now

The stop path is built from the same pieces as the start line, so that it follows the same
process, temperature and tap current:

| Part | Devices | Reason |
|---|---|---|
| Xrep1 to Xrep4 | four tdc_cell (three before the extraction's retrim) | stand in for taps 1 to 4 |
| XLp1 to XLp3, XLn1 to XLn3 | flop-input gate loads on rep1 to rep3 | each replica cell sees a tap's load |
| XK1, XK2, XK5 | reset PMOS, switch and a starved pair at 8 I_t (2 I_t before the retrim) | clk_b falls through a starved pull-down as a tap's first stage does |
| XCclk | NMOS gate capacitor, W=0.42 L=0.25 | about 1 fF |
| XK3, XK4 | two fingers each since the retrim | drive the nine flop clocks |

No part of the stop delay is a kit passive now, so the crossings read the same codes as the
sign-off corners with the same process and temperature. The block went from 172 to 188 MOSFETs (206 with the keeper inverters of doc/notes/tdc_flop_keeper.md).

## Attempts

We first ran each candidate on the TDC alone with an earlier form of benches/tdc_offset.sp (taps
biased by the DAC at the 100 MHz lock code, one conversion a trim bit, schematic). The codes are the
trim that the search finds at tt, ss_hot, ss_cold, ff_cold and ff_hot.

| Attempt | Stop path | Trim found (tt, ss_hot, ss_cold, ff_cold, ff_hot) |
|---|---|---|
| 0 | the MIM design | 5, 9, 3, 2, 8 (ss_cold_lowrc 0, ff_hot_highrc 14) |
| 1 | XCclk as an NMOS gate capacitor, W=1 L=1.6, nothing else changed | 6, 8, 1, 6, 13 |
| 2 | five unloaded replica cells, no capacitor | 9, 8, 3, 6, 11 |
| 3 | four replica cells with tap loads, no capacitor | 7, 6, 2, 6, 11 |
| 4 | three loaded cells and a copy of the centre cell with its trim load at code 8 | 15 at every corner but ss_cold (12), 80 ps late at tt |
| 5 | four unloaded cells, starved first clock inverter at 2 I_t | 4, 5, 0, 3, 8 |
| 6 | three unloaded cells, starved first clock inverter at 1 I_t | 5, 9, 5, 7, 13 |
| 7 (kept) | three loaded cells, starved first clock inverter at 2 I_t, NMOS capacitor W=0.42 L=0.3 | 5, 6, 4, 6, 10 |

A plain swap of the capacitor (attempt 1) spreads the codes more than the MIM did. At the sign-off
corners the MIM moved with the passives the right way (high at ss, low at ff), and without it the
ss_cold and ff_hot thresholds lie 12 codes apart. Every replica built from tap cells does better,
and the starved first clock inverter brings ss_cold up, because its delay follows the tap current.
A weaker clock inverter (attempt 6) centres ss_cold but pushes the hot corners up, so the residual
spread is set by the unstarved clock driver and the flops, which are slower when hot.

## Results

`make trim_search CORNER=c` (the core's calibration path, band and code of mk/refbuf.mk, schematic,
run folders build/runs/tdcbench/explore/core_VARIANT_c and build/runs/tdcbench/refbuf*/trim_search_c).
The MIM crossings are those of doc/notes/refbuf_crossings.md, and the other MIM figures are from
runs of this change.

| Trim found | tt | ss_hot | ss_cold | ff_cold | ff_hot | ss_cold_lowrc | ff_hot_highrc | ff_hot_lowv | ss_hot_lowrc | ff_cold_highrc |
|---|---|---|---|---|---|---|---|---|---|---|
| MIM (before) | 6 | | 3 | | 12 | 0 | 15 | 8 | 6 | 9 |
| attempt 7, keeper on qb, XCclk L=0.3 | 5 | 7 | 1 | 7 | 12 | 1 | 12 | 9 | 6 | 8 |
| keeper on an inverter, XCclk L=0.25 (kept) | 7 | | 2 | | 15 | 2 | 15 | | | |
| keeper on an inverter, XCclk L=0.15 | | | 1 | | 14 | | | | | |

The crossings read the same codes as their sign-off corners, so the passives no longer move the
threshold. The keeper change of doc/notes/tdc_flop_keeper.md moved the q4 threshold by about 12 ps
at tt and put ff_hot on the top rail, and the shortest gate capacitor brings it back to 14 on the schematic.
The netlist keeps L=0.25, which the layout draws, because the stop path is being sized again on the
extraction (doc/notes/tdc_layout_extraction.md), where the taps are much slower. At the
band and code that the model locks to at 100 MHz (tt 4 and 83, ss_hot 7 and 25, ss_cold 7 and 28,
ff_cold 2 and 66, ff_hot 3 and 52) attempt 7 found 6, 8, 2, 8 and 12. Each core run took 90 to 300 s
of ngspice CPU on a loaded machine.

The nominal codes now span 1 to 14 across the corners, and mismatch moves the code by about 4 codes
(sigma) on top, so the search ends on a rail in some samples at every corner
(doc/notes/tdc_offset_bench.md). That spread, and not the passives, is now what limits the trim.
