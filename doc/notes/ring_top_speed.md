# Ring top speed and band table

The ring is the line closed through a transistor copy of the multiplexer's ring path (a two-high stack into a 6/3 um output inverter, 20 fF on mux_out and 13 fF on ring for the clock gate, divider and start latch). The DAC is the real block, and every band and code input comes through a sky130_fd_sc_hd__buf_2. All figures are schematic with estimated wire loads, so a drawn line will run at 0.45 to 0.8 of them.

## Top and bottom speed

| Run (deck, corner) | Band | Code | f (MHz) | vbn (V) | Line (mW) | DAC (mW) |
|---|---|---|---|---|---|---|
| ring_speed, tt | 7 | 127 | 1138 | 1.22 | 0.92 | 0.40 |
| ring_speed, ss_cold | 7 | 127 | 741 | 1.00 | 0.52 | 0.15 |
| line_slowest, ff_hot | 0 | 0 | 545 | 0.99 | 1.63 | 0.51 |

Band 7 at code 127 misses 800 MHz at ss_cold. The multiplexer path alone takes about 140 ps at tt and 170 ps at ss_cold, and with the DAC fully on the line is still lightly starved. At ss_cold the steering tails of the DAC run short of headroom (ngate plus a PMOS gate-source voltage is close to the 1.71 V supply), which takes about 10 % off the top current. A version of the DAC with most of its current in the unsteered floor reached 845 MHz at ss_cold, but its reach in each band was only about ±3 %.

## Band table at tt

Deck line_bands, corner tt, schematic.

| Band | Code 0 (MHz) | Code 64 (MHz) | Code 127 (MHz) | Line at code 64 (mW) |
|---|---|---|---|---|
| 0 | 361 | 491 | 530 | 1.36 |
| 1 | 397 | 535 | 577 | 1.33 |
| 2 | 445 | 593 | 638 | 1.30 |
| 3 | 499 | 657 | 704 | 1.27 |
| 4 | 576 | 744 | 794 | 1.22 |
| 5 | 664 | 840 | 891 | 1.15 |
| 6 | 788 | 965 | 1016 | 1.04 |
| 7 | 920 | 1088 | 1136 | 0.89 |

The bench prints f_low_mhz = 361, f_high_mhz = 1136 and overlap_pct = 44 (bands 6 and 7). Overlaps of the other pairs run from 45 % to 79 %. The DAC draws 0.32 mW at code 0 and 0.40 mW at code 127.

## Operating point at 800 MHz

At tt, 800 MHz sits in band 5 near code 45, taken from a quadratic through the three measured codes of that band. The gain there is about 2.4 MHz per LSB, so one LSB moves the eight-period sum by about 29 ps (0.29 % of the period). I_t is about 33 uA at that code (dac_bias deck, tt). Band 4 tops out at 794 MHz, just short of 800.

## Open points

The DAC's reach is about ±19 % of the band centre in band 7 and more in the slow bands, against ±10 %. The frequency also bends over with code, since the gain at code 0 is about three times that at code 127. Both follow from the floor being only 29 % of the full-scale current. Meeting the reach and the ss_cold top speed together needs a steering reference with more headroom at cold, so that the floor can be raised again without losing the top current.
