# Loop logic

The logic runs on clk_ref, the buffered reference, at 75 to 100 MHz. After reset it biases the DAC, searches the band by counting divided edges, trims the TDC's centre flop on the calibration path, restarts the divider until the eight-period error fits the select window, and then acquires and locks. Two small parts run on clk_div instead: the counter that the band search reads, and the loss-of-reference detector, which must act while clk_ref is stopped.

| File | Contents |
|---|---|
| tutvane_pkg.sv | register addresses, presets, sequencer states and timing |
| tutvane_logic.sv | top level, reset synchronisers, analog-side output flops |
| tutvane_sequencer.sv | sequencer, lock-entry frames, time-outs, band hop |
| tutvane_band_search.sv | band search and the code interpolation |
| tutvane_divided_count.sv | clk_div edge counter and its Gray-coded crossing into clk_ref |
| tutvane_trim_search.sv | trim search on the centre flop |
| tutvane_filter.sv | TDC capture, ones count, PI filter in two gears, DAC register |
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
| bias | 1 | `bias_en` high, DAC at dac_preset | 16 cycles, then band search, or lock entry when skip_cal is set |
| band | 2 | injection off, band and DAC code as the search sets them | band kept, else cal_fail |
| trim | 3 | `cal` high, injection off, DAC at dac_preset | trim found, else cal_fail |
| entry | 4 | `inj_en` high, `div_rst_n` low one cycle in three | a measured count of 4 or 5 |
| acquire | 5 | filter on the eight-tap error | 16 codes at count 4 or 5 with three crossings of `q[4]` |
| fine | 6 | bang-bang filter on `q[4]`, gate still closed | 16 cycles with the code on two adjacent values and `q[4]` seen both ways |
| locked | 7 | `locked` and `gate_en` high | loss of lock, then band search again |
| lost | 8 | injection and gate off, DAC held | reference back for 8 cycles |
| fail | 9 | injection and gate off, cal_fail set | restart or reset |

Entry, acquire and fine share one time-out of 256 cycles, counted from the first lock-entry frame. At the time-out the logic moves to the other band candidate (band, dac_preset and a new trim search) if that candidate also bracketed the target, and otherwise sets cal_fail. Four consecutive codes at count 0 or 8 in acquire or fine send the logic back to lock entry without resetting the time-out.

### Band search

The injection is off, so the ring runs free, and the count is the number of clk_div rising edges in 64 reference cycles. The target is 64. The search first waits for the divided count to move, which shows that the ring runs, and gives cal_fail if it has not moved within 64 cycles. Then:

1. A binary search over band[2:0] at DAC code 64, MSB first. A trial bit is kept when the count is 64 or less. The result k is the fastest band that is not fast at mid-code (band 0 if none).
2. Band k and its neighbour k+1 (band 6 when k is 7) are each counted at codes 16 and 112.
3. A band brackets the target when its count at 16 is at most 64 and its count at 112 is at least 64. Of the bracketing bands, the one with the smaller |c16 + c112 − 128| is kept, band k on a tie. With no bracketing band the search ends in cal_fail.
4. The code at which each band would count 64 is interpolated on the line through its two counts, x = 16 + 96·(64 − c16)/(c112 − c16), rounded. The kept band's x, clamped to 0..127, is written to dac_preset, and |x_kept − x_other| to hop_codes, so the band hop uses the counted ratio.

Every count waits 8 cycles after the band or code changes and then takes a 64-cycle window, 72 cycles in all, so the seven counts take 504 cycles and the interpolation 32 more. The search writes each trial into the band and dac_preset registers as it goes, and the kept values at the end. The four counts stay readable at address 15.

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

The measurement edge is the first edge of the next frame's hold cycle, and `div_rst_n` falls at the same falling edge that captures its code. The filter updates once per frame, on the rising edge that ends the hold cycle, with the acquisition gains. The new code then runs for a whole cycle before the next restart, so every measurement sees the code set by the frame before. The first frame has no measurement. When a measured count is 4 or 5, the frame in progress finishes its restart and the logic goes to acquire, whose first update uses the code of the first edge after that restart. With skip_entry set, the logic goes to acquire after the first frame, so the divider is still restarted once on a reference edge.

### Fine gear and lock

In acquire the filter updates on every edge with the odd error e = 2·count − 9. A lock run starts at the first crossing of `q[4]`'s threshold and needs 16 codes at 4 or 5 with three crossings. The integrator is then loaded with the mean DAC code of the run and the logic moves to fine, still with the gate closed.

The fine gear updates on every second rising edge, starting with the second edge after it takes over. With two cycles of latency, a decision made on the code of stop k acts from rising edge k+1, and the code is held over the following edge, so every decision judges the code in force. With kp_fine at 0 or 1 the code then dithers between two adjacent values for any ki_fine. A larger kp_fine can widen the dither to three codes (kp_fine = 4 with ki_fine above 9, for example), and the lock detector then refuses to declare lock. Lock is declared, and `gate_en` opens, only after 16 cycles in which the code stayed on two adjacent values and `q[4]` was seen both high and low, so no transient of the hand-over reaches the output.

### Locked

In lock the fine gear keeps running, and loss of lock is armed. Loss of lock is four consecutive codes at count 0 or 8, or the integrator at a rail with no band to hop to, and it starts the band search again (lock entry when skip_cal is set).

When the integrator comes within 4 codes of a rail on a decision edge, the logic hops to the neighbouring band in the same update: one band up and the integrator down by hop_codes near the top rail, and the reverse near the bottom. Injection and the gate stay on. The hop takes the place of that edge's decision, and no second hop is made within 32 cycles.

### Loss of reference

Every rising edge of clk_ref toggles a flop. One clk_div flop samples the toggle on each rising edge of clk_div, and a second keeps its previous sample, so the two differ when at least one reference edge came in the last divided period. This is a sticky flag that sampling clears, with no asynchronous clear that could lose an edge. On the falling edge of clk_div a counter of empty samples is updated, and the second empty sample in a row sets lor. The lor flop resets the `gate_en` and `locked` flops asynchronously, so the output is parked without any clk_ref edge.

The last reference edge is sampled within one divided period, and lor is set on the falling edge two periods after that sample. The output is therefore gated 2.5 to 3.5 divided periods after the last reference edge, plus cgate's synchroniser on the output clock (two or three ring periods, about 0.3 of a divided period), against a limit of 4.

The sampling flop can go metastable when a reference edge meets a clk_div edge. Nothing reads it until the falling edge half a divided period later, which is ample time to resolve at these rates. Whichever way it resolves, the edge is counted in this sample or the next one, which is the same as an edge that just missed the sample, so metastability costs nothing beyond the 3.5-period worst case.

While injection is off (bias, band search, trim, lost and fail) the ring runs free and clk_div can be up to 2.4 times the reference, which could give two empty samples with the reference present. In these states lor needs three empty samples instead. The gate is closed in all of them, so the slower detection costs nothing. clk_div also pauses while the divider is held during lock entry, which only delays the next sample.

lor crosses into clk_ref through two flops, for the status register and the sequencer. The sequencer goes to lost, forces its own `gate_en` low and acknowledges through two clk_div flops. lor is cleared on the first sample that sees a reference edge after the acknowledgement, so the output cannot open again before the sequencer has closed its own gate. Once lor has been low for 8 reference cycles, a loss before lock restarts from the bias step with the search results cleared, and a loss in lock resumes at lock entry with the integrator preloaded from the held DAC code.

## Filter

The TDC word `q[8:0]` is captured on the falling edge of clk_ref and the DAC register updates on the next rising edge. The latency is exactly two reference cycles: the code measured at stop k sets the DAC at rising edge k+1, and stop k+2 is the first to see its effect.

The count is the number of ones in `q[7:0]`, so a bubble moves it by one at most. A high count means the ring edge came early (ring fast), so the DAC code goes down. The integrator holds 7 integer and 4 fractional bits and saturates at 0 and 127.9375. The DAC code is the integer part of (integrator − proportional term), clamped to 0..127.

| Gear | Error | Integral step per update | Proportional term | Updates |
|---|---|---|---|---|
| entry, acquire | e = 2·count − 9 | ki_acq · scale · e / 128 | kp · scale · e / 128 | once a frame in entry, every edge in acquire |
| fine, locked | s = +1 if `q[4]` else −1 | ki_fine · s / 16 | kp_fine · s / 16 | every second edge |

Here scale is the band's 4-bit mantissa from addresses 10 to 13, with 8 as unity, because the TDC step follows the line's current and so changes from band to band. The acquisition step is rounded to 1/16 LSB.

The presets give a loop gain of about 0.2 a cycle at tt. With a tap of about 100 ps, one unit of e is about 50 ps, and a DAC step moves the eight-period error by about 16 ps, so ki_acq = 10 at unity scale gives 10/16 · 16 ps / 50 ps = 0.2.

## Registers

Writes are sampled on the rising edge of clk_ref while `we` is high. `rdata` is combinational from `addr`. Unused bits read 0. The searches and the band hop write the band, dac_preset, trim and hop_codes registers themselves, and a write from the sequencer wins over a bus write in the same cycle.

| Address | Name | Access | Bits | Preset | Function |
|---|---|---|---|---|---|
| 0 | control | rw | [0] hold, [1] restart, [2] gate_off, [3] skip_cal, [4] skip_entry, [6:5] count_select | 0 | hold freezes the integrator and DAC. A 1 written to restart returns to the bias step, clears cal_fail and reads 0. gate_off keeps `gate_en` low. skip_cal skips band and trim search and uses band, dac_preset and trim as written. skip_entry makes lock entry a single restart. count_select picks the count read at address 15. |
| 1 | band | rw | [2:0] band, [6:4] other candidate (ro) | 3 | line band |
| 2 | dac_preset | rw | [6:0] | 64 | DAC code in bias and trim, and the integrator preload at lock entry |
| 3 | trim | rw | [3:0] | 6 | TDC centre-cell trim |
| 4 | ki_acq | rw | [3:0] | 10 | acquisition integral gain, 1/16 LSB per unit of e at unity scale |
| 5 | ki_fine | rw | [3:0] | 8 | fine integral gain, 1/16 LSB per decision |
| 6 | kp | rw | [3:0] acquisition, [7:4] fine | 0, 0 | proportional gains, 1/16 LSB |
| 7 | status | ro | [3:0] state, [4] locked, [5] cal_fail, [6] lor, [7] `q[8]` | | sequencer state and flags |
| 8 | dac | ro | [6:0] | | DAC code |
| 9 | tdc | ro | [7:0] | | last captured `q[7:0]` |
| 10 | scale_01 | rw | [3:0] band 0, [7:4] band 1 | 8, 8 | acquisition gain mantissa per band, 8 is unity |
| 11 | scale_23 | rw | [3:0] band 2, [7:4] band 3 | 8, 8 | |
| 12 | scale_45 | rw | [3:0] band 4, [7:4] band 5 | 8, 8 | |
| 13 | scale_67 | rw | [3:0] band 6, [7:4] band 7 | 8, 8 | |
| 14 | hop_codes | rw | [6:0] | 64 | code step of a band hop |
| 15 | count | ro | [7:0] | | band-search count picked by count_select: 0 kept band at code 16, 1 kept band at 112, 2 other band at 16, 3 other band at 112 |

The state codes are those of the sequence table. A transistor loop that starts from a preset writes control = 0x08 (skip_cal), band, dac_preset and trim during the bias step, and adds skip_entry (control = 0x18) when the preset error already fits the window.
