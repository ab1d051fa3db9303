# Filter update too deep for the half cycle

## Cause

The TDC word is captured on the falling edge of clk_ref and the DAC register updates on the next rising edge, so everything that the captured code decides has half a reference period, 5 ns at 100 MHz. The first filter counted the ones after the capture, multiplied the error by the scaled gains, added the integral step, clamped, subtracted the proportional term and clamped again, all in that half period. The sequencer's next state, and the output flops that it feeds, also depended on the code through the lock events. Synthesised with ABC onto the slow Liberty (sky130_fd_sc_hd ss_100C_1v60, the first step of `make logic_timing`) and timed unsized in OpenSTA, the longest path from the capture flops took 21.6 ns. The band search's numerator (two constant products, their sum, the magnitude and the rounding in one cycle) took 20 ns of a 10 ns cycle.

## Fix

- The ones are counted ahead of the capture flops, in the half period after the TDC's outputs settle, and the count is captured with the word.
- The step sizes for |e| = 1, 3, 5, 7 and 9 sit in registers, two stages behind the gain registers.
- Every possible next integrator and DAC code (nine counts and both signs of the centre flop) is prepared from the integrator during the cycle, and the captured code only selects one.
- The lock events (end of a lock run, fine gear settled, four saturated codes) reach the sequencer through flops and move the state one edge later. The filter loads the lock run's mean on the event's own edge and holds it over the next.
- The band search builds its numerator over five cycles before the division.

`make logic_timing` (the same synthesis, then OpenROAD's repair_design and repair_timing on wire-load estimates without placement) now prints worst_slack_ns = 0.041 against a 10 ns clk_ref and a 5.6 ns clk_div. The testbench's checks are unchanged, except that the smoke deck now locks 36 codes after the centre instead of 34, because the two lock events each act one edge later.
