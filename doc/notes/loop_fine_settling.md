# Fine decisions on a DAC still settling

## Cause

With the retrimmed TDC drawing in the closed loop, ff_hot locked in band 3 and the fine gear walked
over codes 51, 52 and 53 instead of dithering on two, so det_jitter reached 62.11 ps and
model_agreement 22.9 % (`python3 sim/loop.py --corner ff_hot`, extracted TDC, run folder
a4_loop_ff_hot). The log's errors, each belonging to the code of the cycle before, show why:

| Code | Cycle after the change | Error (ps) | Centre flop |
|---|---|---|---|
| 53 after 52 | first, second | −1.4, −5.9 | fast, fast |
| 52 after 53 | first, second | 11.3, 18.1 | fast, slow |
| 51 after 52 | first, second | 44.1, 44.5 | slow, slow |
| 52 after 51 | first, second | 19.8, 18.8 | slow, slow |

The fine gear decides on every second edge, and the code measured at stop k reaches the DAC at
rising edge k+1, so every decision judges the first cycle after a step. After a one-LSB step that
cycle still carries part of the old code, and code 52 read fast after 53 (11.3 ps) but slow after 51
(19.8 ps). The flop turned between 14.8 and 17.0 ps of the log's error, inside that range, so the
code stepped on from 52 to 51 instead of back to 53.

`make dac_settle` at ff_hot in band 3 puts a number on it (schematic DAC and line, extracted TDC).
A one-LSB step gives 75 to 79 % of its eight-period change in the first group of eight periods after
it and settles to 10 % in 2.9 ns. The step from 51 to 52, where three bits change, gives 103 % and
settles in 2.4 ns. Probing the DAC shows two parts. The switch's gate kicks vsum the wrong way for
about a nanosecond, and then vsum, nsum and the bias lines follow with about 1 ns each.

| Step at ff_hot, band 3 | First group (ps) | Settled (ps) | Share |
|---|---|---|---|
| 53 to 52 | 17.34 | 22.98 | 75 % |
| 52 to 53 | −18.24 | −22.97 | 79 % |
| 51 to 52 | −23.95 | −23.32 | 103 % |
| 47 to 48 (five bits) | −29.68 | −24.09 | 123 % |

The injection adds a little memory of its own. `make inject` with the reference set 15 ps late after
cycles set 5 ps early, 15 ps late and 45 ps late gives 20.9 to 23.0 ps, 23.1 to 24.4 ps and 26.1 ps
at a fixed code, so about a tenth of the previous error carries into the next cycle.

The earlier note said that the closed loop reads the centre threshold 15 to 20 ps later than the
static bench. Most of that is the two benches' definitions of error. measure.py takes the ring node
against the reference at the multiplexer's input, and loop_zero refers both to mux_out, where the
reference path is 14.4 ps slower than the ring's (108.9 against 94.5 ps at ff_hot). On the loop's own
solver settings (25 ps steps, trtol 1, KLU) loop_zero gives −0.65 ps instead of −3.95 ps, so the
closed loop's threshold lies within a few ps of the output's zero.

## Attempts

1. Dummy switches on vsum (half the switch, gate on the inverted bit) with the bit switches widened
   to 0.84 µm. The five-bit step came to 92 % in its first group, but the one-LSB steps only to 82
   and 81 %, because most of the lag is the chain's own settling. Not kept.
2. Fine decisions on every third edge, so that each judges the second cycle of its code. The model's
   bandwidth fell to 1.17 MHz at ff_cold, 75 MHz and 40 ps and to 2.30 MHz at tt, 100 MHz and 60 ps.
   Not kept.
3. The DAC port on the falling edge, fine decisions from the live centre flop. The ff_hot loop
   dithered on two codes, but every other change then reached the line half a cycle later, and the
   band hop's ramp in the model lost lock at ff_cold and ss_cold, because band and code no longer
   moved together. Not kept.
4. The DAC port as the XOR of a rising-edge and a falling-edge register. Every change reaches the
   DAC on the rising edge as before, except a fine decision, which the falling-edge register takes
   from the live centre flop half a cycle ahead of the code register. The next cycle that the fine
   gear judges then starts about 5 ns after the step. Kept, with the fine-gain floor below.

The first form of attempt 4 took the fine codes straight from the prepared updates and excluded
hops, holds and every other update in the falling edge's own condition. `make logic_timing` then
gave −0.822 ns (0.008 ns before), because the prepared add and the control decode sat in the half
cycle. The fine codes are now registered on the rising edge before, and a falling edge right after a
rising edge that moved the integrator or a fine gain does not move early. The condition is only
decide, no hold, and those two. Before a band hop the port can then take the fine step for half a
cycle before the hop's code, which is harmless. `make logic_timing` then gave −0.056 ns, on a
full-cycle path through the hop's adder and the port's XOR. With the code register taking the same
next value as the port's rising-edge register, instead of a second copy of its priority chain, it
gives 0.001 ns.

With attempt 4 the ff_hot loop dithers on 52 and 53, dj_pp_ps is 44.19 ps and agree_pct 13.1 %
(run folder early2_loop_ff_hot). Code 52 now reads 16.1 to 18.0 ps and 53 reads −5.3 to −5.7 ps in
the cycles that the fine gear judges. The cycles in between carry half a step.

## The model's bandwidth at 75 MHz

The model applies a code 350 ps after the cycle starts, so its first half period runs on the old
code and the old logic judged a cycle with a sixteenth of the previous code in it. That small memory
made the bang-bang excursions a little larger. With attempt 4 the judged cycle holds no old code,
and at ff_cold and 75 MHz, where one LSB is 47.6 ps of eight-period error against a 40 ps
modulation, the fine gear tracked only 61 % of an LSB at 0.5 MHz. bw_mhz at 40 ps fell from 3.27 to
1.68 MHz (`python3 sim/model.py --corner ff_cold`, model), and over nine lock paths (dac_preset 42 to 50) from 3.27 to 5.23 MHz to 1.63 to 3.22 MHz.
The figures at 60 ps and at 100 MHz moved by less than 0.1 MHz.

The fine step is ki_fine sixteenths of a code, set from the slope count so that it is about 21 ps
everywhere. Where one LSB is much larger than that, a decision moves the code only every second or
third time, and a modulation smaller than an LSB is tracked poorly. ki_fine therefore has a floor of
10, which only acts where an LSB exceeds about 34 ps: ff_cold and ss_cold at 75 MHz (7 and 8 before).
That floor let the fine gear walk over three codes where a code is a large share of 60 ps, and it
was replaced by holding ki_fine from 9 to 12 at 8 (doc/notes/loop_75mhz_dither.md). In the present
model a step of half a code gives 2.44 MHz or more at every corner, 75 and 100 MHz, 40 and 60 ps.

## Stretch jitter at ff_hot

In the clean-clone CI run of 31c0c9b (transistors, extracted TDC) ff_hot gives dj_pp_ps = 44.19 ps,
over the 40 ps stretch row. The figure comes from cycle 83, the cycle of the 300 ps phase step, which
measure.py counts because the error has settled one cycle later. Its last period is 1287.4 ps, 37 ps
longer than the others, because the ring starts cycle 84 23.7 ps early at code 52, which gives 0 to
18 ps in the dither before the step. That is about a tenth of the step cycle's −304.6 ps, the share
that the injection carries from one cycle into the next (`make inject` above). The locked cycles
before the step spread by at most 24 ps.

The carry sat in the multiplexer, not in the line. stay's precharge followed ref_b, so for a
reference later than the window the ring half came back while the injected edge was still in the
multiplexer, and that edge left up to 22 ps early. Two attempts are recorded in
doc/notes/refbuf_late_edge_carry.md. The second, kept on commit b607782, takes the precharge from the
stop's copy of the multiplexer. The carried share after a 300 ps late reference fell from 7.4 % to
−0.1 % at ff_hot and from 5.1 % to −0.2 % at tt (`make inject_late`, schematic with the extracted
TDC). The loop bench then gives dj_pp_ps of 21.73 to 26.20 ps at the five corners, 24.16 ps at ff_hot,
where the cycle after the step reads 14.2 ps at code 52 (`python3 sim/loop.py --corner C`,
transistors with the extracted TDC, run folders build/runs/jitter/a2_loop_C). The first attempt
also showed that the three-code walk above comes back wherever a lock code settles within a few ps of
the centre threshold. It gave 44.86 and 45.54 ps at ss_cold and ff_cold, where its extra load on the
ring moved the lock codes.
