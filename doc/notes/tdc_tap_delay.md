# TDC tap delay

Each tap is the tunable cell of "Low-Power Design of CMOS Time-to-Digital Converters" (R. N. Wuerdig, 2022), section 6.4: two inverting stages with the first pull-down and the second pull-up starved, so both slow transitions carry the rising start and the clear runs fast. The thesis drives its control pair from a differential voltage. We drive both devices of each pair from the replica bias instead (vtn for the NMOS pair, vtp for the PMOS pair), each device the size of its diode, so a starved transition carries 2 I_t.

The tap delay is the spacing of neighbouring flop thresholds. It is taken from the 50 % crossings of the taps with the start and stop driven by sky130_fd_sc_hd__buf_4 and every output loaded with 5 fF. The tap column is the mean of cells 2 to 4 and 6 to 8.

| Corner | I_t (uA) | Tap (ps) | Centre cell, code 8 (ps) | Trim LSB (ps) | Trim range, code 0 to 15 (ps) |
|---|---|---|---|---|---|
| tt | 20 | 119.9 | 184.8 | 11.2 | 168 |
| tt | 35 | 104.3 | 146.6 | 6.9 | 104 |
| tt | 80 | 93.3 | 127.8 | 5.1 | 77 |
| ss_cold | 35 | 144.4 | 198.9 | 8.1 | 121 |

All figures are schematic, from benches/tdc_tap.sp (`--param it=...` for the other currents). Cell 6 is slower than the others (124 ps at tt and 35 uA) because its input is the trimmed tap, whose edge is slower. Cell 4 drives the wider switch of the centre cell and takes 106 ps.

The tap follows I_t only weakly (a factor of 1.28 for a factor of 4 in current). When the switch of a stage opens, its precharged tail node shares charge with the stage output and moves it most of the way to the trip point, so the current sets only part of the delay. The DAC ratio should be chosen from this table and not from a 1/I_t law.

## Trim and centre offset

The trim load sits on tap 5 and shifts the thresholds of q4 to q7 together. At tt and 35 uA one step moves the q4 threshold by 6.9 ps on average, and the full code range covers about one tap, split evenly around code 8. At code 8 the centre cell is 1.4 taps long, so count 4 spans about 1.5 taps of error and the other counts about one tap. The design of the centre cell is described in the note on its length.

With trim code 8 the q4 threshold sits at +2.5 ps (start leading the stop), measured with 5 ps steps (benches/tdc_transfer.sp, `--param step=5p`, tt, 35 uA, schematic). At ss_cold it sits at +37.5 ps, which code 3 or 4 removes.

## Timing and power

| Figure (tt, 35 uA, schematic) | Value |
|---|---|
| Stop port to internal flop clock | 495 ps |
| Stop to output, far from a threshold (q0) | 619 ps |
| Stop to output, 2.5 ps from the q4 threshold | 933 ps |
| Supply current at 100 MHz conversions | 33 uA (60 uW) |

The current is the mean over the 41 conversions of benches/tdc_transfer.sp. The stop path is one replica cell with small gate loads followed by a clock inverter with a 10 fF MIM load, so it has a starved and an unstarved part, as a tap does. The internal clock crosses mid-rail 39 ps before tap 5 at 20 uA, 45 ps at 35 uA and 48 ps at 80 uA (trim code 8), so the untrimmed q4 threshold moves by less than 10 ps over that range of I_t.
