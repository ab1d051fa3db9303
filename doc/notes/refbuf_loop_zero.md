# Calibration path and the loop's zero

The trim search runs with cal high, so the start and the stop of the TDC both come from one reference
edge, and it sets the centre flop's threshold where that edge puts them. The loop's zero is where the
ring's own eighth edge and the injected reference edge leave the multiplexer together. The two agree
only if the calibration start and the ring's start differ by exactly what the multiplexer's reference
and ring paths differ. With e the loop error at which q4 changes:

e = (calibration start − ring start) − (reference to mux_out − ring to mux_out) + (loop stop − calibration stop)

At tt in the first loop the two differed by about 14 ps, which the typical-corner trim preset of 6
carried (see loop_lock_offset.md).

## Design

The TDC start no longer has a set stack of its own for each input. Both go through a copy of the
multiplexer at 0.3 of its size (XMr1 to XMr10 in blocks/refbuf.spice): the ring's half enabled by
cal_b, the reference's half enabled by cal, the devices in the same order as XMm1 to XMm8, and an
output inverter as XMo1 and XMo2. Its output rep sets the start latch through one stack, gated by sel
in the loop and by cal in calibration. The part of the start path after the copy is then common to
both modes, and the copy sees the ring's slow starved edge and the buffered reference's fast one as
the multiplexer does. XMr2 was sized to 0.78 µm, which puts e within a few ps at tt.

The stop goes through a copy of the calibration start path (XMt1 to XMt11), so the start and stop of
one edge stay together over corners and the search starts near mid code. The stop drops out of e.

## Benches

benches/trim_search.sp runs the core with cal high, injection off and the DAC at the corner's code,
and makes a 4-bit successive search in four conversions, one reference edge each. The control block
changes the trim sources between conversions and keeps a bit when q4 reads 1. It prints each
conversion, the code found, the trim step from a fit of the tap 5 delay against the code, and the
centre offset, which is how far the threshold at mid code 8 sits from the calibration zero.

benches/loop_zero.sp takes that code, injects the reference and moves its delay between cycles. Two
cycles bracket q4's threshold at ±60 ps of error and six more halve the bracket, using the error
measured at the multiplexer in each cycle. It prints the loop error at the threshold (loop_zero_ps,
positive when the ring is late), the path delays in the equation above, the TDC tap and the widths of
counts 4 and 5 (the centre cell and the cell after it). `make loop_zero CORNER=c` runs both.

## Attempts

Every figure below is schematic, with e from the path delays of the two benches (tt and ss_cold on
the line before the merge, band 5 code 44 and band 7 code 62).

| Start latch | e at tt (ps) | e at ss_cold (ps) | Calibration scatter (ps) |
|---|---|---|---|
| First cut: complementary gate, ring and reference on top of three-high stacks | −8 (trim 9, measured) | | 9 |
| Ratioed latch with a weak keeper, mode device on top, input in the middle | −24 | −22 | 0.2 |
| As above with the input on top | −25 | −27 | 8 |
| Copy of the multiplexer, ring's enable 0.96 µm | +7.5 | +6.3 | 8 |
| Copy with the ring's input below its enable (shielded in calibration), tuned | +2.3 | +12.3 | 0.1 |
| Copy, ring's enable 0.78 µm (kept) | +2.9 | −0.9 | 8 |

The ratioed latch answers the ring's slow edge about 30 ps later than the reference's fast one,
while the multiplexer answers them within 6 ps, so no sizing of a latch of its own tracked the
multiplexer. A copy tracks it, as long as the devices sit in the same order. The shielded copy gave
no calibration scatter but drifted 10 ps from tt to ss_cold.

The calibration scatter is the spread of start − stop over the four conversions. The ring keeps
running during calibration, and a ring edge near the reference edge couples into the copy through the
ring devices next to rep_b, by up to ±4 ps. The multiplexer has the same coupling at lock, where the
ring's edge always lies next to the injected one. The logic's search takes half ones over 16 samples,
and the ring's phase moves from one sample to the next, so a few samples with a nearby ring edge do
not move its result. A four-conversion search can land one code off when a conversion close to the
threshold meets a ring edge.

## Results

`make loop_zero CORNER=c` on the merged line, schematic, run folders build/runs/refbuf/trim_search_c
and loop_zero_c. The trim for the loop's zero is the code found plus loop_zero_ps over the trim step,
rounded.

| Corner | Band, code | Trim found | Trim step (ps) | Centre offset at code 8 (ps) | loop_zero_ps | Trim for the loop's zero | TDC tap (ps) | Count 4, count 5 (ps) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 4, 71 | 8 | 7.7 | +3.8 | −0.7 | 8 | 99 | 139, 126 | 77 + 168 |
| ss_hot | 7, 23 | 12 | 11.6 | +52.1 | −3.3 | 12 | 142 | 229, 203 | 79 + 164 |
| ss_cold | 6, 81 | 3 | 7.8 | −35.2 | +5.6 | 4 | 143 | 163, 172 | 65 + 175 |
| ff_cold | 2, 56 | 5 | 4.4 | −10.9 | +0.2 | 5 | 75 | 102, 87 | 71 + 168 |
| ff_hot | 3, 51 | 12 | 7.0 | +31.5 | −1.0 | 12 | 76 | 135, 99 | 80 + 184 |

The threshold set on the calibration path lies within 6 ps of the loop's zero at every corner, and
within 3.3 ps except at ss_cold. The search keeps the highest code that still reads 1, so the
threshold lies between that code and the next and the result can sit up to one step off. At ss_cold
it sits 0.7 of a step off, and the code one higher would be nearer. The logic's search for half ones
settles on the code nearer the threshold. The trim step from four codes is only a rough figure,
because the steps are uneven around the carry from 7 to 8.

Count 5 is the delay of the cell after the trimmed one and is 1.2 to 1.4 taps wide, widest at the hot
corners where the trim code is high and the trimmed tap's edge is slowest. Count 4 is the centre cell
with its trim load, 1.1 to 1.8 taps, longest where the trim code is high.

The search lands between codes 3 and 12 over the corners, so the corners alone use most of the trim
range and leave about three codes (20 to 35 ps) at each end for mismatch. The spread comes from the
TDC, whose stop delay is a replica cell plus an unstarved stage: at a fixed 35 µA the clock crosses
mid-rail 79 ps before tap 5 at ss_cold and 19 ps before it at ss_hot (tdc_tap deck). A stop path of
bare replica cells was tried and did not track better in taps, because the centre cell's delay in
taps moves with the corner as well, and four more cells would take the loop past its 500 devices.
The TDC mismatch bench must show whether three codes are enough.

## Results with the cgate input stage and the reference-led close

The same two benches on the blocks of doc/notes/cgate_ring_load.md and
doc/notes/refbuf_late_reference.md (`make loop_zero CORNER=c`, schematic, run folders
build/runs/loopckt/trim_search_c and loop_zero_c, band and code of mk/refbuf.mk).

| Corner | Trim found | Trim step (ps) | Centre offset at code 8 (ps) | loop_zero_ps | Trim for the loop's zero | TDC tap (ps) | Count 4, count 5 (ps) | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| tt | 8 | 7.6 | +3.8 | −0.5 | 8 | 99 | 139, 126 | 95 + 250 |
| ss_hot | 12 | 11.5 | +51.9 | −3.6 | 12 | 142 | 229, 203 | 108 + 259 |
| ss_cold | 3 | 7.8 | −35.2 | +5.6 | 4 | 143 | 163, 171 | 97 + 220 |
| ff_cold | 4 | 4.3 | −15.2 | +2.7 | 5 | 75 | 97, 86 | 98 + 241 |
| ff_hot | 12 | 7.0 | +31.4 | −1.0 | 12 | 76 | 135, 99 | 96 + 213 |

The figures moved by at most one trim code from the table above. The multiplexer, its replica and
the start latch are unchanged, and the new precharge stack only acts after sel falls.

The loop bench does not run this search. It takes its trim from the TDC bench alone (sim/model.py,
search_trim), which gave 9 at ss_hot where the search on the core's calibration path ends at 12.
The closed loop at ss_hot then rested about 45 ps from its zero (doc/notes/loop_corners.md,
attempt 5).
