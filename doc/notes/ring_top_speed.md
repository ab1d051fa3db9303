# Ring top speed and band table

## Attempt 1

The ring is the line closed through a transistor copy of the multiplexer's ring path (a two-high stack into a 6/3 um output inverter, 20 fF on mux_out and 13 fF on ring for the clock gate, divider and start latch). The DAC is the real block, and every band and code input comes through a sky130_fd_sc_hd__buf_2. All figures are schematic with estimated wire loads, so a drawn line will run at 0.45 to 0.8 of them.

### Top and bottom speed

| Run (deck, corner) | Band | Code | f (MHz) | vbn (V) | Line (mW) | DAC (mW) |
|---|---|---|---|---|---|---|
| ring_speed, tt | 7 | 127 | 1138 | 1.22 | 0.92 | 0.40 |
| ring_speed, ss_cold | 7 | 127 | 741 | 1.00 | 0.52 | 0.15 |
| line_slowest, ff_hot | 0 | 0 | 545 | 0.99 | 1.63 | 0.51 |

Band 7 at code 127 misses 800 MHz at ss_cold. The multiplexer path alone takes about 140 ps at tt and 170 ps at ss_cold, and with the DAC fully on the line is still lightly starved. At ss_cold the steering tails of the DAC run short of headroom (ngate plus a PMOS gate-source voltage is close to the 1.71 V supply), which takes about 10 % off the top current. A version of the DAC with most of its current in the unsteered floor reached 845 MHz at ss_cold, but its reach in each band was only about ±3 %.

### Band table at tt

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

### Operating point at 800 MHz

At tt, 800 MHz sits in band 5 near code 45, taken from a quadratic through the three measured codes of that band. The gain there is about 2.4 MHz per LSB, so one LSB moves the eight-period sum by about 29 ps (0.29 % of the period). I_t is about 33 uA at that code (dac_bias deck, tt). Band 4 tops out at 794 MHz, just short of 800.

### Open points

The DAC's reach is about ±19 % of the band centre in band 7 and more in the slow bands, against ±10 %. The frequency also bends over with code, since the gain at code 0 is about three times that at code 127. Both follow from the floor being only 29 % of the full-scale current. Meeting the reach and the ss_cold top speed together needs a steering reference with more headroom at cold, so that the floor can be raised again without losing the top current.

## Attempt 2

The ring is now closed through the real refbuf (sel, inj_en and cal low, ref_in held low through 50 ohm), with the real div8 on ring, the real cgate on mux_out and the wire loads of tutvane_core. The line is unchanged apart from the largest band capacitor (44 fF instead of 42 fF). The DAC was rebuilt with NMOS sinks and series switches summing into the vbp diode (see dac_steering_headroom.md), a floor of 120 units against 127 for the bits, and line diodes of a 13th of the starve devices.

At ss_cold, band 7 and code 127, the old DAC gave 799 MHz through the real refbuf. With vbn and vbp forced to the rails the same ring reached 1061 MHz, and with vbp forced to 0.2 V at the old vbn it reached 886 MHz, so the starved PMOS side was the main loss. The multiplexer's ring path (ring to mux_out) takes 140 to 170 ps at ss_cold, which is a quarter of the half period and is not the bottleneck.

| Run (deck, corner) | Band | Code | f (MHz) | Line (mW) | DAC (mW) | Note |
|---|---|---|---|---|---|---|
| ring_speed, ss_cold | 7 | 127 | 885 | 0.63 | 0.24 | mux 163 ps, ring rise 136 ps, fall 76 ps |
| ring_speed, ss_hot | 7 | 127 | 949 | 0.73 | 0.38 | |
| ring_speed, tt | 7 | 127 | 1177 | 0.98 | 0.39 | |
| line_slowest, ff_hot | 0 | 0 | 541 | 1.67 | 0.36 | ring rise 268 ps, fall 223 ps |
| line_slowest, tt | 0 | 0 | 346 | 1.02 | 0.22 | ring rise 450 ps, fall 319 ps |

Rise and fall times are 20 to 80 %. All figures are schematic with estimated wire loads.

### Band table at tt

Deck line_bands, corner tt, schematic. The bench takes 55 CPU seconds.

| Band | Code 0 (MHz) | Code 64 (MHz) | Code 127 (MHz) |
|---|---|---|---|
| 0 | 346 | 444 | 492 |
| 1 | 377 | 483 | 536 |
| 2 | 422 | 538 | 597 |
| 3 | 476 | 601 | 663 |
| 4 | 563 | 697 | 765 |
| 5 | 655 | 804 | 877 |
| 6 | 784 | 937 | 1011 |
| 7 | 929 | 1080 | 1151 |

The bench prints f_low_mhz = 346, f_high_mhz = 1151 and overlap_pct = 37 (bands 6 and 7). The other overlaps run from 42 % to 78 %.

### Operating point at 800 MHz

At tt, 800 MHz sits in band 5 near code 62, taken from a quadratic through the three measured codes. The gain there is about 1.8 MHz per LSB, so one LSB moves the eight-period sum by about 22 ps (0.22 % of the period). I_t is about 35 uA at that code (dac_bias deck, tt). The line draws 1.13 mW and the DAC 0.31 mW at band 5, code 64.

### Open points

The reach in band 5 is about ±14 % of the band centre, and the gain still bends over: the first 64 codes give twice the step of the last 63. A floor of 150 units gave about ±11 % and 18 % overlap between bands 6 and 7 at tt, but band 3 and band 4 then no longer overlapped once the largest capacitor was raised enough to bring band 0 at ff_hot near 540 MHz. With the corner spread of this bias (ff_hot over ss_cold is about 1.9 at a fixed band and code), a reach of ±10 % and the 880 and 540 MHz figures cannot all be met with equal binary capacitor steps.

Because the band capacitors sit on every stage output, out included, the ring's edges are slow in band 0 (450 ps rise at tt). Moving the capacitors off a4 and out onto the first three stages should bring them close to the band 7 edges. The top speed at ss_cold has only 5 MHz of margin over 880 MHz.

## Band overlap, attempt 1

The sign-off line bench (benches/line_bands.sp through `signoff run`, every corner, schematic with
estimated wire loads) gives these figures for the attempt-2 line and DAC, with the multiplexer,
divider and clock gate as they stand after the closed loop was brought up at tt.

| Corner | f_low_mhz | f_high_mhz | overlap_pct | Worst pair |
|---|---|---|---|---|
| tt | 347 | 1163 | 39.9 | 6 and 7 |
| ss_hot | 315 | 937 | −11.5 | 5 and 6 |
| ff_cold | 354 | 1396 | 62.2 | |
| ff_hot | 546 | 1415 | 25.9 | |
| ss_cold | 197 | 874 | 39.7 | 6 and 7 |

At ss_hot bands 5 and 6 miss each other (band 5 ends at 692 MHz, band 6 starts at 704 MHz), and so do
bands 6 and 7 (817 against 826 MHz). That leaves 692 to 704 MHz uncovered at ss_hot, inside the
specified 600 to 800 MHz. The reach of a band is smaller at ss_hot (band 6 spans 704 to 817 MHz,
about ±7 % of its centre, against about ±12 % for band 5 at tt). This is the first recorded attempt at
band_overlap over the corners. The cause of the small reach is in line_reach_at_ss_hot.md.

## Band overlap, attempt 2

Three quarters of the DAC's reference resistance is now an NMOS in triode, so the line current falls when hot
(line_reach_at_ss_hot.md). The band capacitors sit on stages 1 to 3 with two series-switched
capacitors for the slow bands (line_band_spacing.md), and the line bench takes fifty steps a period
(line_bench_step.md). Refbuf, div8 and cgate are unchanged.

### Band table

Line bench (benches/line_bands.sp through sim/run.py, and `signoff sim signoff/tutvane.toml line` at
each corner), schematic with estimated wire loads. Frequencies in MHz at codes 0, 64 and 127.

| Band | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 0 | 367, 464, 515 | 263, 326, 360 | 251, 320, 354 | 499, 657, 736 | 463, 592, 658 |
| 1 | 413, 519, 573 | 298, 369, 407 | 286, 364, 402 | 560, 727, 812 | 517, 657, 727 |
| 2 | 471, 590, 650 | 342, 422, 462 | 328, 417, 461 | 633, 819, 913 | 582, 735, 810 |
| 3 | 545, 669, 729 | 400, 484, 527 | 388, 484, 527 | 724, 919, 1010 | 666, 825, 900 |
| 4 | 649, 790, 856 | 479, 575, 623 | 474, 583, 635 | 859, 1076, 1176 | 776, 951, 1033 |
| 5 | 745, 893, 962 | 557, 660, 710 | 555, 674, 728 | 973, 1198, 1302 | 877, 1059, 1143 |
| 6 | 859, 1007, 1076 | 654, 758, 808 | 657, 779, 835 | 1104, 1326, 1428 | 996, 1177, 1260 |
| 7 | 978, 1123, 1191 | 758, 858, 906 | 762, 882, 937 | 1241, 1457, 1557 | 1123, 1302, 1382 |

| Corner | f_low_mhz (max 600) | f_high_mhz (min 800) | overlap_pct (min 15) | Worst pair |
|---|---|---|---|---|
| tt | 367 | 1191 | 43.7 | 3 and 4 |
| ss_hot | 263 | 906 | 34.1 | 6 and 7 |
| ss_cold | 251 | 937 | 38.1 | 3 and 4 |
| ff_cold | 499 | 1557 | 52.9 | 3 and 4 |
| ff_hot | 463 | 1382 | 52.9 | 6 and 7 |

Band 7 at code 127 reaches 937 MHz at ss_cold and 906 MHz at ss_hot, above the 880 MHz kept for
margin. Band 0 at code 0 is 463 MHz at ff_hot and 499 MHz at ff_cold, which is now the fastest corner
at the bottom because the bias current rises when cold. The smallest reach at ss_hot is ±8.9 % of
the centre, in band 7.

### Operating point at 800 MHz

The band is the one whose frequencies at codes 16 and 112 bracket 800 MHz most evenly, as the band
search picks it. The code, the gain and the step are taken from a quadratic through the three
measured codes of that band. The step is the change of the sum of eight periods for one LSB. I_t is
the tap replica current of the dac_bias deck at that code, and the tap is from the tdc_tap deck at
that current (`--param it=`).

| Corner | Band | Code | Reach of the band | Gain (MHz per LSB) | Step (ps) | I_t (uA) | TDC tap (ps) |
|---|---|---|---|---|---|---|---|
| tt | 4 | 71 | ±13.8 % | 1.50 | 18.8 | 38 | 103 |
| ss_hot | 7 | 23 | ±8.9 % | 1.67 | 20.9 | 21 | 150 |
| ss_cold | 6 | 81 | ±11.9 % | 1.12 | 14.0 | 31 | 148 |
| ff_cold | 2 | 56 | ±18.1 % | 2.38 | 29.8 | 47 | 77 |
| ff_hot | 3 | 51 | ±15.0 % | 2.10 | 26.2 | 41 | |

The step stays under the 31 ps that the jitter budget allows at every corner. It depends on where
800 MHz falls in a band, because the gain at code 16 is about three times that at code 112. At ff_cold
a band whose 800 MHz code lies near 40 would give about 34 ps. With `make tdc_tap`, which drives the
taps from a fixed 35 uA, the tap is 104 ps at tt and 144 ps at ss_cold, as before.

At ss_hot the spans between codes 16 and 112 of bands 6 and 7 overlap by 13 MHz, and those of bands 3
and 4 by 13 MHz. That is about one count of the band search's 64-cycle counter at a 100 MHz reference.

At tt and 800 MHz (band 4, code 64) the line draws 1.23 mW and the DAC 0.37 mW. The line bench took
247 CPU seconds at tt on a loaded machine, where the previous bench took 263 in the same conditions.
The line has 76 MOSFETs and the DAC 41, so the loop deck drops from 477 to 476.
