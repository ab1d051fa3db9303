# Injection lost when the reference leads the ring at the slow corners

In the sign-off run the loop lost its count at ss_hot and ss_cold: with the ring about 145 ps late,
one period of the next cycle stretched from 1255 to 1540 ps and the count fell from 4 to 2. A ring
late by one tap should be injected like any other, so we looked at the select window and the
injection flop with a reference at set offsets from the ring's own eighth edge.

## Bench

benches/inject.sp runs the whole core on transistors (tutvane_core with its wire loads, the DAC at a
fixed band and code near 800 MHz, the TDC, cgate parked) with a 100 ps reference through 50 ohm. A
first free-running run measures the ring's eight periods, and the reference period is then set so
that each reference edge meets the ring's own eighth edge at a chosen offset: 0, 0, ±60, ±120, ±180
and ±240 ps, then 0. The bench prints one line a cycle.

| Figure | Meaning |
|---|---|
| error_ps | ring's own edge against a clean injection, at the multiplexer (positive: ring late) |
| late_ps | injected edge against a clean injection, from cycles 1 and 2 |
| stretch_ps | longest of the seven following periods against the free-running period |
| open_ps, close_ps | sel against the ring's falling edge before, and against the replaced edge |
| margin_ps | ring's next falling edge after sel falls |
| pass_lead_ps | pass before the reference at the input |
| clean_within_ps | smallest \|error\| of a cycle with \|late\| or stretch above 10 ps |

`make inject CORNER=c` runs it with the band and code of mk/refbuf.mk.

## Cause

The sign-off blocks were run through the same bench (schematic, band 6, code 70 at ss_hot and band 7,
code 62 at ss_cold, run folders build/runs/loopckt/old_inject_ss_hot and old_inject_ss_cold):

| Corner | open_ps | close_ps | pass_lead_ps at zero error | clean_within_ps |
|---|---|---|---|---|
| ss_hot | 420 | 386 | −141 | 32 |
| ss_cold | 479 | 364 | −141 | 60 |

The window opened 420 to 480 ps after the ring's falling edge, and pass rose another 190 ps later.
At zero error pass therefore came 141 ps after the reference edge at the input, which is about when
the buffered reference reaches the multiplexer. A reference that led the ring reached the injection
flop while stage 2 was still pulling stay down. The rising reference then pulled `low` down and
stopped stage 2 half way, so stay and pass both sat near mid-rail and both halves of the multiplexer
were partly on. At ss_hot with the ring 109 ps late the injected edge left the multiplexer 223 ps
late, and at ss_cold with the ring 119 ps late it left 457 ps late. That is the stretched period of
the sign-off run. The cycle after it starts with the reference well ahead of the ring, before the
window opens, and the flop refuses it, so the ring runs free from there (cycles 7 to 11 at ss_cold
never see pass).

## Fix

div8 now decodes the window in one complex gate after the low-phase latch,
wide_b = not(hold + late·upper_zero), where upper_zero is count1 and count2 both low and settles half
a period ahead. This takes the second latch and one inverter out of the opening path and one gate out
of the closing path, and saves five devices. The latch's pull-ups and the toggle cell's output pull-up
were widened, and the window driver drives sel with 4 and 3 µm devices.

In refbuf, sel moved to the top of the flop's stage 2 stack, so the stack below is already discharged
when the window opens. A keeper gated by pass finishes the discharge once pass starts to rise, so a
reference that rises during the evaluation no longer leaves stay half way. A pull-up on inj_en holds
stay high while injection is off, because stay floated during a long divider hold and came up low in
the operating point at ss_cold, which passed the reference with injection off.

## Results

`make inject` on the merged line (schematic, run folders build/runs/refbuf/inject_CORNER). The tap is
the mean cell delay of the TDC in the same core at the same code, from `make loop_zero`.

| Corner | Band, code | open_ps | close_ps | margin_ps | pass_lead_ps at zero error | clean_within_ps | TDC tap (ps) | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| tt | 4, 71 | 208 | 226 | 405 | 198 | 261 | 99 | 199 |
| ss_hot | 7, 23 | 267 | 299 | 335 | 79 | 170 | 142 | 192 |
| ss_cold | 6, 81 | 275 | 296 | 329 | 100 | 218 | 143 | 202 |
| ff_cold | 2, 56 | 165 | 175 | 437 | 276 | 261 | 75 | 206 |
| ff_hot | 3, 51 | 167 | 187 | 430 | 239 | 235 | 76 | 182 |

Every corner injects cleanly well beyond one tap either way, with no period stretched by more than
8 ps. The limits are a reference that leads by about 170 ps at ss_hot, where pass comes too late and
the injected edge starts to slip (13 ps at +170 ps), and a reference that lags by more than the window
(about 240 ps at ff_hot), where the ring's side closes the window first.

The window opens earlier and closes earlier than the architecture's first figures (300 ps after the
falling edge, 350 ps after the replaced edge). Both follow from injecting one tap either way at
800 MHz. A reference that leads by one tap (150 ps at the slow corners) needs pass high at the
multiplexer 150 ps before the ring's edge, and the ring's next falling edge then comes 625 − 150 ps
after the replaced edge, so pass must fall before that. With sel to pass taking 100 to 140 ps at the
slow corners, closing 350 ps after the replaced edge would leave nothing. A window that opens
165 ps after the falling edge is still safe, because the ring is below 35 mV when sel reaches 0.5 V
at every corner and the reference side, which is low, pulls the same way.

When the reference leads the ring by more than about one and a half taps, the first period after
injection is shortened by up to 50 ps (squeeze_ps). The line still carries the ring's own late edge
when the injected one enters it. This only happens far outside lock.

## Reference that stops

The keeper makes the flop hold its decision for the whole window, so we checked again that a reference
that stops high or low never stalls the ring. `make refstop` (benches/refstop.sp, refbuf, line, DAC
and div8 on transistors, schematic) counts the divided edges in the 50 ns after each of four stops,
against 50 ns of the ring's own frequency over eight.

| Corner | Stop high, on its edge | Stop high, off its grid | Stop low, on its edge | Stop low, after a 1.5 ns pulse | Expected | CPU (s) |
|---|---|---|---|---|---|---|
| tt | 5 | 6 | 5 | 5 | 5.1 to 5.2 | 284 |
| ss_hot | 5 | 6 | 5 | 5 | 5.2 to 5.3 | 313 |
| ss_cold | 5 | 6 | 5 | 5 | 5.1 to 5.3 | 294 |
| ff_cold | 5 | 5 | 5 | 5 | 5.1 to 5.2 | 307 |
| ff_hot | 5 | 5 | 5 | 5 | 5.1 to 5.2 | 299 |
