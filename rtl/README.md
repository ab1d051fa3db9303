# Loop logic

The logic runs on clk_ref, the buffered reference, at 75 to 100 MHz. After reset it biases the DAC, searches the band by counting divided edges, measures the kept band's slope and sets both gears' gains from it, trims the TDC's centre flop on the calibration path, restarts the divider until the eight-period error fits the select window, and then acquires and locks. In lock it follows supply and temperature with the fine gear, and moves to the neighbouring band near a rail with the ring running free. Two small parts run on clk_div instead: the counter that the band search reads, and the loss-of-reference detector, which must act while clk_ref is stopped.

| File | Contents |
|---|---|
| tutvane_pkg.sv | register addresses, presets, sequencer states and timing |
| tutvane_logic.sv | top level, reset synchronisers, analog-side output flops |
| tutvane_sequencer.sv | sequencer, lock-entry frames, time-outs, band hop |
| tutvane_band_search.sv | band search, code interpolation, slope counts and gains, count during a hop |
| tutvane_divided_count.sv | clk_div edge counter and its Gray-coded crossing into clk_ref |
| tutvane_trim_search.sv | trim search on the centre flop |
| tutvane_filter.sv | TDC capture, ones count, PI filter in its gears, DAC register |
| tutvane_lock_detect.sv | lock run, fine-gear settling, saturation and loss of lock |
| tutvane_lor.sv | loss-of-reference detector on clk_div |
| tutvane_registers.sv | register block |
| tutvane_cosim.sv | wrapper with one input and one output vector for d_cosim |

`make lint`, `make logic_smoke` and the d_cosim build take their file list from `LOGIC_SOURCES` in mk/logic.mk, which any other bench around the RTL should use as well.

## Sequence

`rst_n` is asserted asynchronously and released through two flops on clk_ref. In reset the bias, injection and output gate are off and the divider is held. Cycle counts are in reference cycles.

| State | Code | Outputs | Exit |
|---|---|---|---|
| off | 0 | everything off, `div_rst_n` low | next cycle |
| bias | 1 | `bias_en` high, DAC at dac_preset | 12 cycles, then band search, or lock entry when skip_cal is set without gain_count |
| band | 2 | injection off, band and DAC code as the search sets them | band kept (lock entry with skip_cal), else cal_fail |
| trim | 3 | `cal` high, injection off, DAC at dac_preset | trim found, else cal_fail |
| entry | 4 | `inj_en` high, `div_rst_n` low one cycle in three | a measured count of 4 or 5 |
| acquire | 5 | filter on the eight-tap error | 8 codes at count 4 or 5 in which `q[4]` crossed and crossed back |
| fine | 6 | bang-bang filter on `q[4]`, gate still closed | 16 cycles with the code on two adjacent values and `q[4]` seen both ways |
| locked | 7 | `locked` and `gate_en` high | loss of lock, then band search again, or a band hop |
| lost | 8 | injection and gate off, DAC held | reference back for 8 cycles |
| fail | 9 | injection and gate off, cal_fail set | restart or reset |
| hop | 10 | injection off, `locked` and `gate_en` high | phase back at zero, then locked, or a time-out of 256 cycles, which is a loss of lock |

The bias step lasts 12 cycles. The DAC's bias settles within 110 ns of `bias_en` at every corner (ss_hot the slowest, doc/notes/dac_startup.md), and the first lock-entry measurement starts two cycles after the step, 140 ns after `bias_en` at 100 MHz. In the transistor loop at ss_hot the free ring's eight-period error was within 5 ps of its final value by then.

Entry, acquire and fine share one time-out of 256 cycles, counted from the first lock-entry frame. At the time-out the logic moves to the other band candidate (band, dac_preset and a new trim search) if that candidate also bracketed the target, and otherwise sets cal_fail. Four consecutive codes at count 0 or 8 in acquire or fine send the logic back to lock entry without resetting the time-out.

### Band search

The injection is off, so the ring runs free, and the count is the number of clk_div rising edges in 64 reference cycles. The target is 64. The search first waits for the divided count to move, which shows that the ring runs, and gives cal_fail if it has not moved within 64 cycles. Then:

1. A binary search over band[2:0] at DAC code 64, MSB first. A trial bit is kept when the count is 64 or less. The result k is the fastest band that is not fast at mid-code (band 0 if none).
2. Band k and its neighbour k+1 (band 6 when k is 7) are each counted at codes 16 and 112.
3. A band brackets the target when its count at 16 is at most 64 and its count at 112 is at least 64. A bracketing band whose lock code lies above 96 on its chord, 6·(64 − c16) > 5·(c112 − c16), sits where one code moves the ring least, and it is kept only when the other candidate is as high. Otherwise the one with the smaller |c16 + c112 − 128| is kept, band k on a tie. With no bracketing band the search ends in cal_fail. The comparisons are registered and the choice is made a cycle after the last count.
4. The code at which each band would count 64 is interpolated on the line through its two counts, x = 16 + 96·(64 − c16)/(c112 − c16), rounded. The other band's x is kept for the fallback.
5. The hop step is the code distance between the two bands at the same frequency near the top rail. On the chords through the counts, the lower band at code 123 matches the upper band at y = 16 + (96·(c16L − c16U) + 107·(c112L − c16L))/(c112U − c16U), and 123 − y is written to hop_codes.
6. The kept band is counted over 128 cycles at x − 32 and x + 32 (the span is moved to stay within 0..127). The code where these two counts reach 128 on their chord is written to dac_preset, which takes out most of the concave map's error in x.
7. The difference of the two counts, Δc, is about 8192 times the band's relative slope a code, which is the DAC step divided by the reference period. The search writes ki_fine = 212/Δc, rounded and clamped to 1..15, a fine step of about 21 ps of eight-period error, except that a value from 9 to 12 becomes 8, half a code. A step above half a code can walk over three codes, about two codes of error, which stays inside the 60 ps jitter limit only where a code is below about 27 ps (ki_fine 13 and up). Where a code is larger, a step of half a code or less keeps the dither on two codes (doc/notes/loop_75mhz_dither.md). The kept band's mantissa is 58·1.14^band/Δc, rounded and clamped to 1..15. The presets are the values at tt, a Δc of about 12. doc/notes/logic_loop_gain.md gives the reasons.

Every count waits 8 cycles after the band or code changes and then takes its window, so the seven 64-cycle counts take 504 cycles, the two slope counts 272 and the six divisions about 130, some 910 cycles in all. The search writes each trial into the band and dac_preset registers as it goes, and the kept values at the end. The four candidate counts stay readable at address 15.

With skip_cal and gain_count (control bit 7) set, the bias step goes to the band state for the slope counts alone: the band in the band register is counted either side of dac_preset, the gains are written, and band, dac_preset and trim are left as they were. It takes about 350 cycles, and lock entry follows.

The count is made in the clk_div domain. An 8-bit counter on clk_div is copied into a Gray-coded register, which crosses into clk_ref through two flops a bit. The search takes the converted value at the start and at the end of the window and subtracts them modulo 256. Only one bit of the Gray code changes per divided edge, so a sample taken during a change is either the old or the new value, and the count is off by one at most. Both samples see the same synchroniser delay, so the window is still 64 cycles long.

### Trim search

With `cal` high, refbuf sets the TDC start from the same reference edge as the stop, so every reference cycle gives one sample of the centre flop `q[4]` at zero error. The trim load on the centre tap is a set of PMOS gate capacitors, and a higher trim code loads the tap more and delays it. When `q[4]` reads mostly ones, the centre tap is early and the code must go up.

The search is a 4-bit binary search, MSB first, starting at 8. Each trial discards the first two samples after the trim changes, because the trim register follows the search one edge later, and counts the ones in the next 16 samples. More than 8 ones keeps the bit, fewer clears it, and exactly 8 ends the search at the trial code. The result is written to the trim register. A search that ends at code 0 or 15 sets cal_fail, because the threshold lies at or beyond the end of the range. A trial takes 18 cycles and the search at most 72.

The DAC stays at the band search's dac_preset during the trim, because the TDC taps take their bias from a replica of the DAC current and the threshold should be trimmed at the current that lock will use.

### Lock entry and its restart cadence

The divider's restart latch (blocks/div8.spice) is set while `div_rst_n` is low and cleared by the first rising edge of clk_ref after it is released. While it is set the window is held open and the multiplexer passes the reference, so the ring follows the reference. `div_rst_n` must therefore be released while clk_ref is low, and the restart happens on the next rising edge. A falling-edge flop drives `div_rst_n`, so the shortest hold spans one reference edge, and a restart on every edge is not possible. The TDC code of the restart edge itself is also useless, because the start is held from the restart.

We restart once every three reference edges. Each lock-entry frame is three cycles long:

| Cycle | `div_rst_n` from its falling edge | Rising edge at its end |
|---|---|---|
| hold | low | held: the ring follows the reference |
| release | high | restart: the ring restarts from this edge, code discarded |
| wait | high | measurement: eight free ring periods after the restart |

The measurement edge is the first edge of the next frame's hold cycle, and `div_rst_n` falls at the same falling edge that captures its code. The filter updates once per frame, on the rising edge that ends the hold cycle, by three acquisition steps (ENTRY_GAIN). The new code then runs for a whole cycle before the next restart, so every measurement sees the code set by the frame before. A frame's loop therefore has no latency, and its gain is three times the acquisition gain, 0.4 to 0.9 for the 0.13 to 0.29 that the gains allow, so it converges without overshoot. With one acquisition step a frame the tt loop needed six frames from its 300 ps start, and with three it needs about three. Five steps (a gain of one at the typical corner) would overshoot at the corners where the acquisition gain is highest. The first frame has no measurement. When a measured count is 4 or 5, the frame in progress finishes its restart and the logic goes to acquire, whose first update uses the code of the first edge after that restart. With skip_entry set, the logic goes to acquire after the first frame, so the divider is still restarted once on a reference edge.

The cadence was checked once on transistors: benches/loop.sp at tt (schematic, band 5, dac_preset 38, 96 cycles, run folder build/runs/logic/loop_entry_tt), copied with one more register write of control = 0x08 so that the logic skips its searches, with the logic of this branch in d_cosim. Lock entry began at edge 19. The held edges (20, 23, 26, 29) and the restart edges (21, 24, 27, 30) read all ones, the measurement edges read counts of 2, 3, 3 and 4, and the code moved once a frame (38, 41, 43, 45, 46). After the count of 4 the logic acquired, and it declared lock at edge 85 after 16 cycles on codes 51 and 52. Once the gate opened the code settled on 52 and 53 to the end of the run. The run took 1109 s of ngspice CPU time on a loaded machine.

### Fine gear and lock

In acquire the filter updates on every edge with the odd error e = 2·count − 9. A lock run starts at the first crossing of `q[4]`'s threshold and needs 8 codes at 4 or 5 in which the count crossed back as well, so the gear is seen dithering about the threshold. With two cycles of latency the acquisition dither has a period of about six cycles, so the second crossing comes three or four codes into the run. On the edge that completes the run the integrator is loaded with the run's mean code, rounded, with the fraction at one half, the filter holds it over the next edge, and the logic moves to fine on that edge, still with the gate closed. The fine gear then has 16 cycles to settle before lock, so the run only has to centre its mean within a code or so.

The fraction matters because a fine step (ki_fine/16) is less than a code, so the fraction decides which of a run of steps leaves the DAC code where it is. When the integrator took the 8-code mean with its fraction, the model's 60 ps transfer at 100 MHz and tt gave a bandwidth of 2.90 to 3.57 MHz depending on the lock path, and with the fraction at one half it gives 3.50 to 3.56 MHz, as the 16-code run did. At other corners the bandwidth at a large amplitude still moves with the state that lock leaves, with either run (doc/notes/logic_fine_fraction.md).

The fine gear updates on every second rising edge, starting with the second edge after it takes over. A decision made on stop k reaches the DAC port on the falling edge after that stop, half a cycle ahead of the code register, which takes it on rising edge k+1. The port is the XOR of a rising-edge and a falling-edge register, and every other change reaches it on the rising edge with the code register. The code is held over the following edge, so every decision judges a whole cycle of the code in force, which starts about 5 ns after the step. With the step on the rising edge, a one-LSB step still carried a fifth of its settling into that cycle at ff_hot, and the dither walked over three codes (doc/notes/loop_fine_settling.md). With kp_fine at 0 or 1 the code then dithers between two adjacent values for any ki_fine (the testbench locks with every ki_fine from 1 to 15 at both). A larger kp_fine can widen the dither to three codes for some ki_fine, and the lock detector then refuses to declare lock. With ki_fine above 8 three adjacent codes count as settled, since a step above half a code can reach a third code while the loop follows a moving reference. Lock is declared, and `gate_en` opens, only after 16 cycles in which the code stayed on two adjacent values (three with ki_fine above 8) and `q[4]` was seen both high and low, so no transient of the hand-over reaches the output.

The events that come from the captured code (the end of a lock run, a settled fine gear, four saturated codes) act on the state one edge after they are seen, so no state transition depends on the code within the half cycle after its capture (see Timing).

### Locked

In lock the fine gear keeps running, and loss of lock is armed. Loss of lock is four consecutive codes at count 0 or 8, or the integrator at a rail with no band to hop to, and it starts the band search again (the bias step and lock entry from dac_preset when skip_cal is set).

When the integrator comes within 16 codes of the top rail or 8 of the bottom one on a decision edge, the logic hops to the neighbouring band: one band up and the integrator down by hop_codes near the top, or one band down and the integrator up by 7/8 of hop_codes near the bottom, because adjacent bands are about 1.14 apart. The bottom margin is the smaller because the DAC step is largest there. No second hop is made within 32 cycles. The hop also writes the new band's mantissa as the old one's times 9/8 going up or 7/8 going down, so that the correction the search found for the corner follows the band (with the typical corner's preset instead, the hop's gears ran 2.7 times too fast at ff_cold and the walk never settled).

No step predicted from counts lands inside the jitter budget at every corner (doc/notes/logic_band_hop.md), so the hop is made with the ring running free. Injection goes off with the band change and `locked` and `gate_en` stay high. All eight periods of a free cycle are equal, each off by an eighth of the remaining error, and the TDC now reads phase:

| Edge after the band change | Action |
|---|---|
| first | none, its code was captured with injection on |
| second | deadbeat: the reading is one cycle of the landing error, and five acquisition steps take it off |
| second, reading 0 or 8 | the same step in the direction read, then a 64-cycle count of the divided clock, and a shift of three quarters of the code change it asks for on the kept band's slope |
| third on | walk: 1.5 acquisition steps of proportional term on the phase (2.5 at count 0 or 8) and a quarter step of integral |
| end of the walk | injection back on with the code at the integrator, then the acquisition gear re-centres and the fine gear takes over |

The walk ends once the phase has stayed inside the TDC's range for 15 edges and then crosses zero from late to early (count 3 or 4, then 5 or 6), or has stayed at count 5 for 8 edges, which a ring that drifts can hold it at. The crossing acts one edge late, like the lock events, and injection resumes about three and a half cycles after it, so the ring edge is early and the injected period is lengthened, never cut short. A hop still running after 256 cycles is a loss of lock. While the hop runs, loss of reference keeps its two-sample rule, because the ring runs near the reference rate.

### Loss of reference

Every rising edge of clk_ref advances a 3-bit Gray count. One rank of clk_div flops samples it on each rising edge of clk_div, and a second keeps the previous sample, so the two differ when at least one reference edge came in the last divided period. This is a sticky flag that sampling clears, with no asynchronous clear that could lose an edge, and up to seven edges in one divided period are told apart from none (a single toggle would read two edges as none whenever the ring runs slower than the reference). On the falling edge of clk_div a counter of empty samples is updated, and the second empty sample in a row sets lor. The lor flop resets the `gate_en` and `locked` flops asynchronously, so the output is parked without any clk_ref edge.

The last reference edge is sampled within one divided period, and lor is set on the falling edge two periods after that sample. The output is therefore gated 2.5 to 3.5 divided periods after the last reference edge, plus cgate's synchroniser on the output clock (two or three ring periods, about 0.3 of a divided period), against a limit of 4.

A sampling flop can go metastable when a reference edge meets a clk_div edge. Only one bit of the Gray count changes per edge, so at most one flop is caught, and nothing reads it until the falling edge half a divided period later, which is ample time to resolve at these rates (5 ns at 100 MHz). Whichever way it resolves, the edge is counted in this sample or the next one, which is the same as an edge that just missed the sample, so metastability costs nothing beyond the 3.5-period worst case.

While injection is off (bias, band search, trim, lost and fail) the ring runs free and clk_div can be up to 2.6 times the reference (ff_cold, band 7 at code 127 against 75 MHz), which could give two empty samples with the reference present. In these states lor needs three empty samples instead. The gate is closed in all of them, so the slower detection costs nothing. clk_div also pauses while the divider is held during lock entry, which only delays the next sample.

lor crosses into clk_ref through two flops, for the status register and the sequencer. The sequencer goes to lost, forces its own `gate_en` low and acknowledges through two clk_div flops. lor is cleared on the first sample that sees a reference edge after the acknowledgement, so the output cannot open again before the sequencer has closed its own gate. Once lor has been low for 8 reference cycles, a loss before lock restarts from the bias step with the search results cleared, and a loss in lock resumes at lock entry with the integrator preloaded from the held DAC code. The logic runs three edges on the returning reference before it reaches the lost state, and the fine gear may act on garbage codes there, so the preload takes the DAC code from before those three edges.

## Filter

The TDC word `q[8:0]` is captured on the falling edge of clk_ref and the DAC register updates on the next rising edge. The latency is exactly two reference cycles: the code measured at stop k sets the DAC at rising edge k+1, and stop k+2 is the first to see its effect.

The count is the number of ones in `q[7:0]`, so a bubble moves it by one at most. A high count means the ring edge came early (ring fast), so the DAC code goes down. The integrator holds 7 integer and 4 fractional bits and saturates at 0 and 127.9375. The DAC code is the integer part of (integrator − proportional term), clamped to 0..127.

| Gear | Error | Integral step per update | Proportional term | Updates |
|---|---|---|---|---|
| entry | e = 2·count − 9 | 3 · ki_acq · scale · e / 128 | none | once a frame |
| acquire, re-centring | e = 2·count − 9 | ki_acq · scale · e / 128 | kp · scale · e / 128 | every edge |
| fine, locked | s = +1 if `q[4]` else −1 | ki_fine · s / 16 | kp_fine · s / 16 | every second edge, at the port on the falling edge before it |
| hop, deadbeat | phase, 2·count − 9 | 5 · ki_acq · scale · e / 128 | none | second edge of a hop |
| hop, walk | phase, 2·count − 9 | ki_acq · scale · e / 512 | 1.5 (2.5 at count 0 or 8) · ki_acq · scale · e / 128 | every edge |

Here scale is the band's 4-bit mantissa from addresses 10 to 13, with 8 as unity, because the TDC step follows the line's current and so changes from band to band. The steps are rounded to 1/16 LSB, half away from zero, and follow a write to a gain register or a change of band within three cycles. Each gear has its own set of prepared updates.

The step sizes sit in three register stages, and each stage loads only when its inputs may have moved: the scaled gains and the hop offsets when their next value differs from the held one, the integral and proportional sizes on the edge after the scaled gains loaded, and the sizes built from those on the edge after that. The register values are the same as with a load on every edge, and in lock none of the stages loads. While the fine gear runs, the other gears' prepared updates are computed from zero instead of the integrator, because nothing reads them then, and the lock run's sum holds between runs, when nothing reads it either. These changes let synthesis gate the clock of the registers that hold still in lock (Timing).

The loop gain in acquisition is (ki_acq · scale / 128) · δ / (tap / 2) a cycle for a DAC step δ of eight-period error and a TDC tap of tap. The band search sets the kept band's scale so that this is about 0.2 at every corner: δ is the slope it counts times the reference period, and the reference period over the tap is about 180/1.14^band in the model at every corner. In the model the cold start gave 0.175 to 0.257 at both references and every corner (doc/notes/logic_loop_gain.md). The fine gear's bandwidth follows ki_fine · δ / T_ref, which the search holds by setting ki_fine from the same slope. Holding ki_fine from 9 to 12 at 8 slows the fine step by up to a third where a code is 27 to 40 ps.

## Timing

The capture on the falling edge leaves half a reference period (5 ns at 100 MHz) for everything that the captured code decides, so that path is kept to a selection. The ones are counted ahead of the capture flops, in the half period between the TDC's outputs settling after the stop and the falling edge, and the count is captured along with the word. During each cycle the filter prepares the next integrator and DAC code for all nine counts and both signs of `q[4]`, from step sizes that sit in registers, and carries each through the whole priority chain, with the end of the lock run as it would be at counts 4 and 5. The count is also captured one-hot, so the captured code only picks one candidate in the last gates, and each of its flops drives only its own candidates. The candidates are kept as nets, so that synthesis leaves the pick last. The lock events reach the sequencer through flops. The read-back takes the captured TDC word in its last gate, and the DAC port's falling-edge register is enabled by an AND of flops, one of which tells whether a fine gain moved on the last edge. The band search builds its numerator and its rounding over five cycles before the division.

`make logic_timing` synthesises the logic with the slow Liberty (sky130_fd_sc_hd ss_100C_1v60), lets OpenROAD's repair_design and repair_timing size it on wire-load estimates without placement, and prints the worst slack against a 10 ns clk_ref and a 5.6 ns clk_div, with the TDC inputs given 1.5 ns after clk_ref's rising edge. It printed worst_slack_ns = 0.008 before the DAC port's falling-edge register, and 0.001 with it. Since the filter's candidates are kept as nets it prints −1.528, on a full-cycle path from the hop's decision through the kept candidates into the DAC port's register, because its ABC run maps towards a 4.5 ns target and can't restructure across them. In the routed flow the worst full-cycle path into the filter's code and integrator registers has 0.08 ns at the slow corner with the derate (build/flow_a3). The falling-edge register takes the fine codes from registers of their own, set on the rising edge before, so only the centre flop's mux and the XOR lie in its half cycle. Taken straight from the prepared updates they left −0.82 ns. The hop's gears pick their update set before the count does, the hop's crossing acts one edge late, and the band search sums its numerator in two halves and chooses its band a cycle after the last count, each to keep that figure near zero. This is a look at the logic depth only, and the slack rows belong to the full flow. Before these changes the same synthesis left about 21 ns of logic in the half period (unsized cells, OpenSTA).

### The routed logic

`make flow` runs flow/run.sh, which takes `LOGIC_SOURCES` through the stock OpenROAD flow on sky130hd (read_slang, no adder cells, fixed seed) in build/flow and prints the `flow` bench's figures: the worst setup and hold slack over the slow and fast corners, from the routed design with its extracted parasitics, the detailed router's DRC violations and check_antennas' net violations, and the power at tt in lock. `FLOW_CORES` caps its threads. The settings are in flow/config.mk and the constraints in flow/constraint.sdc. Synthesis puts a clock gate (sky130_fd_sc_hd__dlclkp_1) on every group of at least four rising-edge flops that share a load enable, with Yosys's `clockgate` pass in flow/clock_gate.tcl, which the flow runs from its SYNTH_CANONICALIZE_TCL hook. The falling-edge flops stay ungated, because the kit has no negative-edge integrated gate. CTS runs without dummy loads and without the gates' insertion delay, and clusters up to 24 sinks within 100 µm.

| Constraint | Value |
|---|---|
| clk_ref | 10 ns, clock tree propagated |
| reference duty, 45 to 55 % | 0.5 ns of setup uncertainty on clk_ref's fall-to-rise and rise-to-fall paths |
| clk_div | 5.2 ns, the top band's divided rate at ff_cold (1527.5 MHz / 8), asynchronous to clk_ref |
| crossings between the clocks | 5.2 ns at most, no hold check |
| derate | 5 % early and late on cells and nets, clock and data |
| `q[8:0]` | 1.6 ns after clk_ref's rising edge, 0.6 ns at the least (doc/notes/logic_flow_timing.md) |
| `addr`, `wdata`, `we` | 2 ns after clk_ref's rising edge |
| outputs | 1 ns before clk_ref's rising edge, 10 fF |
| drive of every input | sky130_fd_sc_hd__inv_2, the size of refbuf's clk_ref inverter |
| corners | ss_100C_1v60 and ff_n40C_1v95, each repaired, with a hold margin of 0.1 ns; tt_025C_1v80 for power |

The run of commit a5c08dd (`FLOW_RUN=build/flow_p4 FLOW_CORES=4 flow/run.sh`, run folder build/flow_p4) gave:

| Figure | Value |
|---|---|
| setup_slack_ns, slow corner | −0.429 |
| hold_slack_ns, fast corner | 0.120 |
| violations (DRC and antenna) | 0 |
| power_mw at tt in lock, activity from the logic's testbench (flow/power.sh, below) | 5.053: clock tree and gates 1.523, flops 1.163, combinational 2.366 |
| power_default_mw at tt, OpenSTA's default activity (the same) | 32.91 |
| clock gates, flops below them, of those idle in lock | 53, 738, 717 |
| cells without fill and taps, area | 12788, 110969 µm² |
| wall and CPU time on four cores | 16.7 min, 48.4 CPU-min |

The paths from the falling-edge capture to the rising-edge registers meet. The setup slack is short on paths from the TDC word's falling-edge flops to `rdata`, because the clock tree delivers the falling edge well after the reference edge that the port budgets count from, and on two full-cycle paths (−0.197 ns into `filter.dac_rise`, −0.154 ns into the band search's `take_other_held`). The tree is built without the gates' insertion delay, so the gated flops see their clock later than the ungated ones. Balanced with it, as in build/flow_p3, the tree put about 1 ns of delay buffers ahead of the ungated registers and left −1.671 ns on `rdata` (doc/notes/logic_gate_latency.md). doc/notes/logic_flow_timing.md gives the attempts on the port paths before the gates.

The power in lock is measured after the flow by flow/power.sh, on the run's final database with clk_div at the reference rate. The logic's testbench, built with `+define+POWER_VCD`, dumps 1000 locked cycles after its cold start at 100 MHz, flow/activity.py moves each RTL bit onto the pin that drives its net in the routed netlist, and each output port's values also onto the pin behind its output buffers, and OpenROAD reads that VCD and reports the power at tt. Pins the VCD does not reach, the combinational ones and the clock gates' enables mostly, take their activity from propagation, and OpenSTA gives each gated clock the density of the clock times its enable's duty. The report's `clock gates` section lists every gate's enable, gated clock and the clock pins of the flops below it, and flow/figures.py fails the run if a flop below a gate sees another clock activity than its gate, and counts the gates whose enable comes from sources that the VCD missed or that moved (`gates_estimated`, 0 in the run above, in which the VCD reached 962 of 975 register outputs). With the loop's 5.325 mW the IP comes to 10.378 mW against its goal of 11 mW. doc/notes/logic_power.md gives both attempts and where the power goes. `make flow_power FLOW_RUN=...` measures an existing run folder again.

## Registers

Writes are sampled on the rising edge of clk_ref while `we` is high. `rdata` is combinational from `addr`. Unused bits read 0. The searches and the band hop write the band, dac_preset, trim, hop_codes, ki_fine and scale registers themselves, and a write from the sequencer wins over a bus write in the same cycle.

| Address | Name | Access | Bits | Preset | Function |
|---|---|---|---|---|---|
| 0 | control | rw | [0] hold, [1] restart, [2] gate_off, [3] skip_cal, [4] skip_entry, [6:5] count_select, [7] gain_count | 0 | hold freezes the integrator and DAC. A 1 written to restart returns to the bias step, clears cal_fail and reads 0. gate_off keeps `gate_en` low. skip_cal skips band and trim search and uses band, dac_preset and trim as written. skip_entry makes lock entry a single restart. count_select picks the count read at address 15. gain_count, with skip_cal, counts the written band's slope before lock entry and sets ki_fine and its mantissa from it. |
| 1 | band | rw | [2:0] band, [6:4] other candidate (ro) | 3 | line band |
| 2 | dac_preset | rw | [6:0] | 64 | DAC code in bias and trim, and the integrator preload at lock entry |
| 3 | trim | rw | [3:0] | 6 | TDC centre-cell trim |
| 4 | ki_acq | rw | [3:0] | 10 | acquisition integral gain, 1/16 LSB per unit of e at unity scale |
| 5 | ki_fine | rw | [3:0] | 15 | fine integral gain, 1/16 LSB per decision, written by the search |
| 6 | kp | rw | [3:0] acquisition, [7:4] fine | 0, 0 | proportional gains, 1/16 LSB |
| 7 | status | ro | [3:0] state, [4] locked, [5] cal_fail, [6] lor, [7] `q[8]` | | sequencer state (10 during a hop) and flags; lor is read from its clk_div flop, so it shows while clk_ref is stopped |
| 8 | dac | ro | [6:0] | | DAC code |
| 9 | tdc | ro | [7:0] | | last captured `q[7:0]` |
| 10 | scale_01 | rw | [3:0] band 0, [7:4] band 1 | 5, 6 | acquisition gain mantissa per band, 8 is unity; the search writes the kept band's |
| 11 | scale_23 | rw | [3:0] band 2, [7:4] band 3 | 6, 7 | |
| 12 | scale_45 | rw | [3:0] band 4, [7:4] band 5 | 8, 9 | |
| 13 | scale_67 | rw | [3:0] band 6, [7:4] band 7 | 11, 12 | |
| 14 | hop_codes | rw | [6:0] | 64 | code step of a band hop up, 7/8 of it for a hop down |
| 15 | count | ro | [7:0] | | band-search count picked by count_select: 0 kept band at code 16, 1 kept band at 112, 2 other band at 16, 3 other band at 112 |

The state codes are those of the sequence table. A transistor loop that starts from a preset writes control = 0x08 (skip_cal), band, dac_preset and trim during the bias step, and adds skip_entry (control = 0x18) when the preset error already fits the window. The loop bench also writes ki_acq, ki_fine and the band's mantissa as the slope count would set them, since skip_cal skips the count. Adding gain_count (0x88 or 0x98) gives it the gains of a cold start for about 350 more cycles before lock entry, which the model's preset cases use.

## Co-simulation

`make cosim` runs ngspice's vlnggen script on the sources with Verilator and makes `build/cosim/tutvane_cosim.so`. vlnggen names the library after a `.v` source and names it `.so` when every source is `.sv`, so the make rule renames it. The same rule writes `build/cosim/tutvane_cosim.inc`, which holds the `.model` line with the absolute path of the library. d_cosim opens the library relative to ngspice's working directory (the run folder), and sim/run.py puts the project root on ngspice's sourcepath, so a deck reaches the model by including that file by its path from the root.

The wrapper has one input and one output vector because vlnggen reorders ports. d_cosim maps the first node in each list to the most significant bit, so the lists are written MSB first.

| Vector | Bits | Signal |
|---|---|---|
| in | [0] | rst_n |
| in | [1] | clk_ref |
| in | [2] | clk_div |
| in | [11:3] | q[8:0] |
| in | [12] | we |
| in | [16:13] | addr[3:0] |
| in | [24:17] | wdata[7:0] |
| out | [6:0] | dac[6:0] |
| out | [9:7] | band[2:0] |
| out | [13:10] | trim[3:0] |
| out | [14] | bias_en |
| out | [15] | inj_en |
| out | [16] | cal |
| out | [17] | div_rst_n |
| out | [18] | gate_en |
| out | [19] | locked |
| out | [27:20] | rdata[7:0] |

A deck instantiates it like this, with digital nodes on both sides of adc_bridge and dac_bridge models whose delays are set to a few picoseconds (the XSPICE default is 1 ns):

```
.include "build/cosim/tutvane_cosim.inc"
Alogic [wd7 wd6 wd5 wd4 wd3 wd2 wd1 wd0 ad3 ad2 ad1 ad0 we
+ q8_d q7_d q6_d q5_d q4_d q3_d q2_d q1_d q0_d clk_div_d clk_ref_d rst_n_d]
+ [rd7 rd6 rd5 rd4 rd3 rd2 rd1 rd0 locked_d gate_en_d div_rst_n_d cal_d inj_en_d bias_en_d
+ trim3_d trim2_d trim1_d trim0_d band2_d band1_d band0_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d]
+ tutvane_logic_cosim
```

The model's output delay is 10 ps. Verilator is two-state, so an unknown input bit keeps its previous value.

## Checks

| Target | What it does |
|---|---|
| `make lint` | `verilator --lint-only -Wall` and an Icarus compile of every source |
| `make logic_synth` | generic Yosys synthesis (read_slang), which fails on any latch |
| `make logic_timing` | slow-corner synthesis and OpenROAD repair without placement, prints the worst slack |
| `make flow` | the stock OpenROAD flow on sky130hd, prints the routed logic's slack, violations and power in lock (Timing) |
| `make flow_power` | the power in lock of an existing flow run folder (`FLOW_RUN`, else build/flow) |
| `make logic_routed` | the logic testbench with the routed netlist of a flow run (`FLOW_RUN`, else build/flow) beside the RTL, every output compared after every clk_ref edge (doc/notes/logic_gate_level.md) |
| `make logic_smoke` | Icarus testbench tests/logic/tutvane_logic_tb.sv around a behavioural plant, non-zero exit on any failure |
| `make logic_reset` | Icarus reset test tests/logic/tutvane_logic_reset_tb.sv, prints `x_outputs` and fails on any unknown output bit |
| `make logic_fault` | the testbench on a copy with tests/faults/filter_sign.patch applied, which must report failures |
| `make cosim_smoke` | benches/cosim_smoke.sp at one corner in build/runs/logic/ |
| `tests/logic/equivalence.sh COMMIT CYCLES [SIGNAL...]` | Yosys equivalence of rtl/ with the logic of an earlier commit, signals matched by name and the listed ones left out, with an induction over CYCLES; fails on any unproven signal |

The testbench's plant works cycle by cycle. In its frequency mode the divided clock runs at ratio_mid · 1.14^(band − 3) · (1 + 0.14x − 0.02x²) times the reference, with x = (code − 64)/64, which is concave in the code as the line is. In its linear mode the eight-period error is δ·(code − c0) + e, for the fine gear. The TDC reads the error against taps of 100 ps with the centre threshold at trim · 7 ps minus an offset, all ones on held and restart edges, and the phase accumulates whenever the error leaves a window of ±330 ps. It prints `fails` and the longest `lor_periods` of its stops, measured to the fall of `gate_en`, which leaves out cgate's synchroniser (it printed 3.50). Its cases and what they show:

| Case | Checks |
|---|---|
| registers | presets, every writable register read back, read-only registers unchanged by writes, restart strobe |
| cold start at 100 and 75 MHz | 12-cycle bias step, band search kept band (one case where both candidates bracket, one where only the neighbour does), bracketing counts, preset within 250 ps, slope count within two of the plant's and ki_fine and the mantissa from it, trim at the largest code with the centre flop early, lock, gate closed before lock, locked code on two values, no false loss of reference |
| lock-entry cadence | one divider hold in three cycles, one update of three acquisition steps a frame and none in the first, restart codes never used, exit on a measured count of 5 |
| acquisition gear | sign, two-cycle latency, per-band mantissa, both rails, hold, return to entry after four saturated codes |
| fine-gear dither | δ = 22 and 31 ps, static errors from −12 to +6 ps, 100 and 75 MHz: exactly two adjacent codes from the first locked cycle, spread within max(7δ/8, \|e\| + δ/2) |
| fine gains | every ki_fine from 1 to 15 with kp_fine 0 and 1 locks on two adjacent codes |
| presets | ±300 and ±1000 ps through lock entry, ±250 ps with skip_entry |
| gain count | skip_cal with gain_count: the band state for the slope counts alone, no trim search, band, dac_preset and trim kept, gains from the count, lock |
| cal_fail | no band brackets the target, a ring that never starts, a trim beyond code 15, and no false loss of reference with clk_div at 2.4 times the reference |
| trim at half ones | the search stops where the centre flop reads 8 ones in 16 |
| fallback | lock time-out after 256 cycles, the other candidate locks, and both failing end in cal_fail |
| band hop | a ring slowing by 0.02 % a cycle hops one band up, runs free with the gate open and `locked` high and comes back to injection; a hop step written 42 codes short runs the count and comes back too; then a jump out of range is a loss of lock |
| loss of reference | 32 stops (high and low, 16 phases of clk_div) at 100 and 75 MHz: gate_en low 2 to 3.5 divided periods after the last edge, lor in status, resume at lock entry with the held code, relock; a loss during band search restarts from bias |

The smoke deck drives clk_ref at 100 MHz, writes control = 0x18 in the bias step, and drives a TDC code of 1, then 7 for eight cycles, then 1 for eight cycles, then two codes of 5 and two of 4 in turn. It prints the DAC code at every rising edge and these figures (`make cosim_smoke CORNER=tt`, logic in d_cosim with one sky130_fd_sc_hd__buf_2 on `div_rst_n`, ngspice CPU time 6.1 s):

| Figure | Value |
|---|---|
| latency_cycles | 2 |
| dac_moves_down | 1 |
| dac_moves_up | 1 |
| dac_step_lsb | 2.75 |
| lock_codes | 28 |
| dac_changes_off_edge | 0 |
| div_rst_low_ns | 9.97 |

The deck's TDC pattern does not follow the code, so in lock the code steps between 90 and 91 on every second edge, a step of 15/16 of a code with the ki_fine preset. lock_codes counts the 8-code lock run, the 16 cycles of the fine gear and the edges on which each event acts one edge late.
