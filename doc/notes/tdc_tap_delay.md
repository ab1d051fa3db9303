# TDC tap delay

Each tap is the tunable cell of "Low-Power Design of CMOS Time-to-Digital Converters" (R. N. Wuerdig, 2022), section 6.4: two inverting stages with the first pull-down and the second pull-up starved, so both slow transitions carry the rising start and the clear runs fast. The thesis drives its control pair from a differential voltage. We drive both devices of each pair from the replica bias instead (vtn for the NMOS pair, vtp for the PMOS pair), each device the size of its diode, so a starved transition carries 2 I_t.

The tap delay is the spacing of neighbouring flop thresholds. It is taken from the 50 % crossings of the untrimmed taps (cells 2 to 4) with the start and stop driven by sky130_fd_sc_hd__buf_4 and every output loaded with 5 fF.

| Corner | I_t (uA) | Tap, cells 2-4 (ps) | Mean of cells 2-4 and 6-8 (ps) | Trim LSB (ps) | Trim range, code 0 to 15 (ps) |
|---|---|---|---|---|---|
| tt | 20 | 114.5 | 122.5 | 26.7 | 400 |
| tt | 40 | 99.1 | 104.3 | 14.6 | 218 |
| tt | 80 | 91.2 | 95.7 | 11.3 | 169 |
| ss_cold | 40 | 137.6 | 145.3 | 16.8 | 252 |

All figures are schematic, from benches/tdc_tap.sp (`--param it=...`). Cell 6 is slower than the others (140 ps at tt and 40 uA) because its input is the trimmed tap, whose edge is slower.

The tap follows I_t only weakly (a factor of 1.26 for a factor of 4 in current). When the switch of a stage opens, its precharged tail node shares charge with the stage output and moves it most of the way to the trip point, so the current sets only part of the delay. The DAC ratio should be chosen from this table and not from a 1/I_t law.

## Trim and centre offset

The trim load sits on tap 5 and shifts the thresholds of q4 to q7 together. One LSB moves the q4 threshold by 14.6 ps at tt and 40 uA, and the full code range covers about 2.2 taps. Note that at mid code the trimmed cell is about 2.6 taps long, so count 4 spans about 260 ps of error while the other counts span about one tap.

With trim code 8 the q4 threshold sits at +2.5 ps (start leading the stop), measured with 5 ps steps (benches/tdc_transfer.sp, `--param step=5p`, tt, schematic). The window flop q8 reads a start that arrives up to about 32 ps after the stop.

## Timing and power

| Figure (tt, 40 uA, schematic) | Value |
|---|---|
| Stop port to internal flop clock | 597 ps |
| Stop to output, far from a threshold (q0) | 716 ps |
| Stop to output, 2.5 ps from the q4 threshold | 959 ps |
| Supply current at 100 MHz conversions | 35 uA (63 uW) |

The current is the mean over the 41 conversions of benches/tdc_transfer.sp. The stop path is one replica cell with gate loads, so its delay tracks I_t in the same direction as the taps, but more strongly: the internal clock sits 2.1 taps after tap 4 at 40 uA, 3.4 taps at 20 uA and 1.5 taps at 80 uA. That moves the untrimmed q4 threshold by less than the trim range at each current measured.
