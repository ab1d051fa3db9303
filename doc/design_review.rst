Design review
=============

The plan was read before any design work by reviewers who had only the specification and the plan, and
who worked cases through it by hand. Later changes to the architecture were read the same way. Each row
below is a failing case they showed, what we changed, and the run or test that covers it today. "Not
built yet" means the covering bench or part does not exist, and the case is on ``signoff/pending``.

Findings on the first plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The TDC start was the ring edge gated by the window, so it fell when the window closed. A ring
       300 ps fast read as late and the filter drove it to the fast rail. At lock entry with an arbitrary
       divider phase the taps were empty.
     - blocks
     - The start is latched in refbuf and held. The divider restart at lock entry holds the ring on the
       reference, so the first window encloses the next reference edge.
     - The loop bench at every corner from a ring 300 ps slow (row lock_transistors),
       ``make tdc_window`` (counts 8 to 0, monotonic, for ring edges 900 ps early to 900 ps late), and
       the logic bench's presets of ±300 and ±1000 ps with a random divider phase (row logic_bench).
   * - 2
     - A reference stuck high passed through the window just after the ring's falling edge, the runt died
       in the starved stages, and the ring stalled.
     - blocks
     - Injection is qualified by the reference seen low when the window opens, and the window opens
       about two stage delays after the falling edge.
     - ``make refstop`` (refbuf, line, dac and div8 on transistors, reference stopping high and
       low at two phases), and the model's lor case at 16 phases of clk_div (row model_checks).
   * - 3
     - Loss of reference crossed into the stopped clk_ref, so gate_en never fell.
     - blocks
     - Sticky reference flag sampled in the clk_div domain, driving cgate's enable directly.
     - The logic bench's 32 stops at 75 and 100 MHz (row loss_of_reference, 3.50 divided periods to
       the fall of gate_en) and the model's lor case (3.67 with cgate's synchroniser).
   * - 4
     - A floor binary search kept a band that can't reach the target and raised no fault.
     - blocks
     - Recount the chosen band and its neighbour, keep the count nearer 64, cal_fail outside 64 ± 5.
       The bracket of the changed reading (C2) replaced the ± 5 rule.
     - The logic bench's cal_fail case with no bracketing band (row logic_bench) and the model's cold
       start at every corner and both references (row model_checks).
   * - 5
     - A loss of reference during band search resumed at lock entry in the wrong band. Loss of lock fired
       during every acquisition.
     - misses a row
     - Restart from the bias step before lock, preload the integrator after lock, arm loss of lock only
       once locked.
     - The logic bench's loss of reference during calibration and after lock, and its relock case
       (row logic_bench); the model's relock case (row model_checks).
   * - 6
     - The filter treated the middle of code 4 as zero, so the loop rested up to a step off.
     - misses a row
     - Odd error 2·count − 9 about the trimmed fifth flop, bang-bang on that flop in lock.
     - ``make logic_smoke`` (sign and gears). dj_pp_ps from ``make loop CORNER=tt`` (row det_jitter).
   * - 7
     - A tap of this kit is 70 to 180 ps, so a centred multi-bit code breaks the jitter limit.
     - blocks
     - Bang-bang fine lock on the centre flop, flash taps for acquisition only.
     - ``make tdc_tap`` at every corner. The tdclin bench (tdc_step) is not built yet and is listed.
   * - 8
     - The top band fell below 800 MHz at the ss corners.
     - blocks
     - One starved inverter a side, band 7 free of switched MIM, top speed measured at ss_cold first.
     - Ring top speed at ss_cold in ``doc/notes/ring_top_speed.md``, and the line bench (rows
       band_low, band_high, band_overlap) at every corner in the sign-off run.
   * - 9
     - Loop gain spread 0.15 to 0.5 over corners gave 19.9 MHz and 3 dB peaking at one end and 1.9 MHz at
       the other.
     - misses a row
     - Gain 0.2 at a latency of two, taps biased from a replica of the line's DAC current, 4-bit gain
       mantissa.
     - The model bench at every corner at 75 and 100 MHz (rows loop_bandwidth and loop_peaking).
   * - 10
     - The edge that captures the TDC code was not fixed, so transistors and model could differ by a
       cycle of latency.
     - misses a row
     - Code captured on clk_ref's falling edge, DAC register on the next rising edge, stated in the RTL.
     - ``make logic_smoke`` and ``make cosim_smoke`` (latency_cycles = 2), and the loop bench's step
       response against the model's at every corner (row model_agreement).
   * - 11
     - The benches as planned needed 5 to 13 CPU-hours.
     - degrades margin
     - A CPU table per bench, at most 500 MOSFETs in the loop.
     - The loop bench prints the deck's MOSFET count and the CPU of its block benches, loop and model
       run. .ci/run prints its wall time and the summed CPU time of its simulations.

Cases from the second reading of the plan
-----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A reference before the window met a start still held from the previous window, so a slow ring
       read like a fast one and was slowed to the rail.
     - blocks
     - The start latch is cleared by a pulse on the reference's falling edge, half way through the
       reference period, so an early reference meets a cleared start.
     - ``make tdc_window``: reference edges before the window read 1 and 0, after it 8.
   * - S2
     - Lock entry could not capture the frequency and phase error that band search leaves, and band
       search has no time-out.
     - misses a row
     - The divider restart holds the ring on the reference, so the phase part is removed at entry. The
       frequency part needs a repeated restart during entry and a time-out in band search.
     - The logic's lock entry in three-cycle frames (doc/notes/div8_restart.md, rtl/README.md), the
       band search's time-out, and the logic bench's preset and cal_fail cases (row logic_bench).
   * - S3
     - A band accepted near the end of its DAC reach loses lock when the supply or temperature drifts
       within its range.
     - misses a row
     - DAC reach and band overlap sized for full drift from any accepted band, with a model run that
       ramps supply and temperature.
     - The model's ramp case at every corner (row model_checks). Band hops stay listed (band_hop).
   * - S4
     - The output reopened before relock when the reference returned.
     - misses a row
     - gate_en is high only in the locked state. Holding lor until the sequencer has seen it comes with
       the loss-of-reference logic.
     - The logic bench's loss-of-reference cases, which check that gate_en stays low until relock
       (row loss_of_reference).
   * - S5
     - The bandwidth row could pass on the acquisition gear while the locked bang-bang gear misses 2 MHz.
     - misses a row
     - Measure bandwidth and peaking in the locked gear at stated small and large amplitudes.
     - The model bench, which measures both rows in the locked gear at 40 and 60 ps of reference
       modulation.

Cases from the reading of the first changed plan
------------------------------------------------

The first changed plan clears the TDC start on the reference's falling edge, holds the ring on the reference
during the divider restart, and clocks the divider from the line output. It was read the same way.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - The line inverts, so while the multiplexer passes the low reference the ring sits high. Counting
       the first ring edge after the restart started the ring from the reference's falling edge, about
       4 ns off at 100 MHz, and the integral-only filter never locked in a cycle-level model.
     - blocks
     - div8 keeps its own restart latch. rst_n low sets it, and the first rising edge of the buffered
       reference after release clears it and closes the window, so the ring restarts from the
       reference's rising edge.
     - ``make loop CORNER=tt`` from a 300 ps preset; ``doc/notes/div8_restart.md``.
   * - P2
     - The release of div_rst_n on clk_ref's falling edge raced the ring edge it had to precede, within
       about 0.2 ns at tt.
     - degrades margin
     - Removed with P1. The release now has half a reference period before the edge that clears the
       latch.
     - As P1.
   * - P3
     - Band search accepts 64 ± 5 counts, up to about 850 ps of eight-period error, while lock entry pulls
       in only about −500 to +300 ps, so a cold start could slip forever.
     - blocks
     - Preload the integrator from the kept count and recount with a tighter window before lock entry,
       with ±800 ps cold starts in the model bench. The band search now interpolates dac_preset from the
       slope counts around the lock code.
     - The model's cold start at every corner and the logic bench's ±1000 ps presets.

Faults met while closing the loop on transistors
------------------------------------------------

These were not found by reading the plan but by the closed-loop run at tt. Each has a note under
``doc/notes/``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The multiplexer's ring pull-up shared a device with the reference side, so the ring's delay
       depended on the reference level and the eight periods split into two groups 40 ps apart.
     - misses a row
     - Tri-state multiplexer with the enable devices next to the output.
     - ``make refbuf_levels`` (ref_level_skew_ps 0.13).
   * - L2
     - The DAC's unit reference took about 2 µs to charge 1.8 pF of sink gates, so the line had no bias
       at lock entry.
     - blocks
     - Reference branch scaled up thirty times at the same unit current.
     - ``benches/dac_startup.sp`` (57 to 78 ns at tt, ss_cold and ff_hot).
   * - L3
     - The injection flop let the reference through about 260 ps after the window opened, which left
       20 ps of margin at the locked phase. The ring drifted out of injection after lock.
     - blocks
     - Faster flop stack and pass driver, window closed sooner in div8.
     - ``make window`` (sel_to_pass_ps) and ``make loop``.
   * - L4
     - The window closed about 340 ps after the ring's own edge, so an early reference edge kept the
       window open over the ring's next falling edge and half the correction was undone.
     - misses a row
     - div8's closing path widened, closing at about 285 ps.
     - ``make window`` (close_ps) and ``make loop``.
   * - L5
     - Opening the clock gate at lock changed the load on mux_out and slowed the ring by 7 ps a period.
     - degrades margin
     - cgate's NAND takes a buffered clock.
     - ``make loop`` (lock hand-over in ``doc/notes/loop_lock_offset.md``).
   * - L6
     - Lock was declared while acquisition crept through count 4, and the slow fine gear then had to
       carry the code two to three LSB, which cost up to 100 ps of deterministic jitter.
     - misses a row
     - Lock run from the first crossing with three crossings, integrator loaded with the run's mean code,
       settle step of three cycles.
     - ``make logic_smoke`` and ``make loop`` (dj_pp_ps 56.9 at tt).
   * - L7
     - A DAC code step settled over 33 to 47 ns at ss_hot and overshot 3.6 times in the first cycle,
       because the output diodes carried about 25 uA and the bit tails kicked the reference node, so the
       bang-bang fine gear swung by about 100 ps.
     - misses a row
     - A sum diode with gain-of-four mirrors into vbn and vbp, every bit steered into a spill diode so
       no sink leaves saturation, 0.2 pF MIMs, the reference doubled (doc/notes/dac_settling.md).
     - ``make dac_settle_cases`` (about 5 ns at ss_hot, code 15 to 16) and the loop bench at ss_hot.
   * - L8
     - A reset stopped the ring with cgate open, so clk_out could stay high through reset and pulse
       short when the bias returned.
     - degrades margin
     - cgate's flops are cleared while the bias is off (doc/notes/cgate_reset_clear.md).
     - ``make gate_reset`` at every corner and crossing.
   * - L9
     - The loop bench took its trim from the TDC bench alone, which sat about three codes below the
       search on the core's calibration path (9 against 12 at ss_hot, 5 against 8 at tt), so the loop
       rested 20 to 45 ps off its zero.
     - misses a row
     - The loop bench runs the trim search on the core's calibration path at the lock code, as the
       logic does, and prints the TDC bench's trim beside it.
     - The loop bench (trim and model_trim); ``make trim_search`` and ``make loop_zero``.
   * - L10
     - The trim search ends on its rails at two crossings (0 at ss_cold_lowrc, 15 at ff_hot_highrc),
       so calibration fails there, because the TDC's stop delay holds a MIM that follows the passives.
     - blocks
     - The stop delay is built from four loaded replica taps and a starved clock buffer instead of the
       MIM, so it follows the taps over the passives (doc/notes/tdc_stop_load.md). On the drawn TDC the
       calibration-path search ends at codes 3 (ss_cold_lowrc) and 11 (ff_hot_highrc).
     - ``make trim_search CORNER=ss_cold_lowrc`` and ``CORNER=ff_hot_highrc`` on the extraction
       (doc/notes/tdc_layout_extraction.md, run folders under build/runs/tdcretrim/a4). These crossings
       run outside CI.
   * - L11
     - The model drew a kept band that was measured at code 64 alone with another band's shape (ss_hot,
       band 7), and ``make model`` ran 100 MHz alone because the loop's REF_MHZ default came first.
     - misses a row
     - The kept band is fitted on its own codes, and the model's frequencies have their own variable.
     - tests/test_model.py and ``make -n model``.
   * - L12
     - The line benches read the ring's second and third periods, about 0.28 % faster than the settled
       ring, close to two codes of lock code.
     - low
     - Accepted: waiting for the settled ring doubles the bench, and the loop bench checks its start
       code on the core once (doc/notes/model_line_accuracy.md).
     - The loop bench's ring_error_ps.
   * - L13
     - Locked on the DAC's 63/64 carry at ss_cold, the spread reached 72.12 ps as tails joined vsum
       from spill's other level.
     - misses a row
     - An amplifier holds spill at vsum, and switch widths follow bit weight.
     - ``make loop_carry``, ``make dac_settle_carry``.
   * - L14
     - Documents claimed the 40 ps stretch everywhere and a spread over every locked cycle;
       measure.py keeps at most 20 trailing cycles within 2 LSB of their median.
     - misleads a user
     - Documents state the window and the dither.
     - CI run of 2ea0962.

Cases from the reading of the changed architecture
--------------------------------------------------

After the first closed loop the architecture changed (band spacing, DAC reach, lock entry, the fine
gear, the CPU budget) and was read again by one reviewer with the specification, the changed plan and
the first loop's figures. The numbers are that reading's own (C1 to C5).

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - A fine gear that may move a whole DAC step per decision, with two cycles of latency, judges a
       code two updates old and walks over four codes, 58 ps at tt and about 70 ps at ff_cold.
     - misses a row
     - The fine gear decides on every second edge, so each decision judges the code in force, and lock
       is declared only after 16 cycles on two adjacent codes (three when ki_fine is above 8).
     - The logic bench's fine-gear dither and fine-gain cases (row logic_bench), and the loop bench's
       per-cycle spread at every corner (row det_jitter).
   * - C2
     - A band kept for its count at code 64 can't reach the target, because the code map is concave,
       and lock entry then waits for ever.
     - blocks
     - Both candidates are counted at codes 16 and 112 and the more even bracket is kept, a lock code on
       a band's flat top loses, and lock entry has a time-out that falls back to the other candidate,
       then cal_fail.
     - The logic bench's cold starts, cal_fail and fallback cases (row logic_bench), and the model's
       cold start at every corner at 75 and 100 MHz (row model_checks).
   * - C3
     - From 125 to −40 °C the ring slows by more than a band's reach, so a lock taken hot and cooled
       runs the code to a rail.
     - degrades margin
     - A band hop near a rail. The hop runs with injection off and the output running from the free
       ring, because no predicted code step landed inside the jitter budget at every corner.
     - The model's ramp case at every corner (row model_checks, lock and gate held). The hop's own
       spread misses 60 ps and is listed as band_hop (doc/notes/model_band_hop.md).
   * - C4
     - The first line kept only 0.59 of its tt reach at ss_hot, so bands missed each other there.
     - misses a row
     - Part of the DAC reference is a triode NMOS, so the current no longer rises hot, and the band
       capacitors are weighted for a ratio of about 1.14 (doc/notes/line_reach_at_ss_hot.md,
       line_band_spacing.md).
     - The line bench at every corner (rows band_low, band_high, band_overlap).
   * - C5
     - The benches added up to about 240 CPU-minutes against a cap set for a two-core machine.
     - degrades margin
     - The loop bench takes band, preset, trim and gains from its own short block benches, and .ci/run
       prints its wall time and summed CPU time.
     - CI's printed wall and CPU time.

Repairs after the first closed loop
-----------------------------------

These were found by reading the first loop's netlists, benches and sign-off run. Each has a note.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Lock failed at ss_hot, ss_cold and ff_hot. At the slow corners the select window opened 420 to
       480 ps after the ring's falling edge and the pass signal came 141 ps after the reference, so a
       half-evaluated stay node let the ring edge through 223 to 457 ps late and stretched a period by
       about 290 ps. At ff_hot the typical gains and trim left a ten-cycle limit cycle.
     - misses a row
     - div8 decodes the window in one complex gate and opens it one gate sooner, refbuf puts the select
       device at the top of its stack with a keeper and a pull-up on inj_en
       (doc/notes/refbuf_injection_window.md). The trim search and the gains from the counted slope
       set each corner's threshold and loop gain.
     - ``make window`` and ``make inject`` at every corner, and the loop bench at every corner (row
       lock_transistors).
   * - R2
     - Bands 5 and 6 missed each other at ss_hot (692 against 704 MHz).
     - misses a row
     - As C4.
     - The line bench at every corner (row band_overlap).
   * - R3
     - Deterministic jitter had 3 ps of margin at tt and missed at ff_cold (83.2 ps). The lock
       hand-over loaded a code 1.5 LSB off, and the fine gear judged codes two updates old.
     - misses a row
     - As C1, and the gate opens only after the fine gear has settled (doc/notes/loop_jitter.md).
     - The loop bench's per-cycle spread at every corner (row det_jitter).
   * - R4
     - The loop's 25 ps step gives 50 points a period, while a jitter figure wants 200.
     - degrades margin
     - The tt loop was run at 6 ps twice. The figures differ by 1.3 and 1.1 ps, so sign-off keeps 25 ps.
     - doc/notes/loop_timestep.md.
   * - R5
     - A kit device with m=N alone gets one mismatch draw of a single unit's sigma.
     - blocks
     - Every m=N on a kit device also carries mult=N.
     - tests/test_netlists.py.
   * - R6
     - The loop bench assumed a 100 MHz reference.
     - misses a row
     - ``make loop REF_MHZ=75`` and the model at 75 and 100 MHz.
     - The model bench at both references (rows loop_bandwidth, lock_time, model_checks).
   * - R7
     - A patch leftover sat in blocks/, and the behavioural stand-ins shared model/ with the
       SystemVerilog model.
     - blocks
     - Leftover removed and ``*.orig`` ignored, stand-ins moved to model/standins/.
     - ``git ls-files``.

Cases from the reading of the second changed plan
-------------------------------------------------

The plan as built after the corner work (triode DAC reference, weighted band capacitors, lock entry in
three-cycle frames, gains from a counted slope, the fine gear on every second edge, the band hop with
the ring running free, the window and injection changes) was read by one reviewer with the
specification and that plan alone, who worked cases by hand and with short scripts. Each finding was
checked against the design.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 30 22

   * - #
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - D1
     - Lock and the clock gate open together, and the open gate slows the ring by about 35 ps of
       eight-period error at tt and 50 ps at ss_hot at an unchanged code. The fine gear moves about 16 ps
       a decision on every second edge, so it needs about eight cycles to follow, and those cycles set
       dj_pp_ps (68.35 ps at ss_hot, 57.21 ps at tt).
     - misses a row
     - cgate takes the ring through an input stage of its own, so the load on mux_out no longer changes
       with the gate (doc/notes/cgate_ring_load.md).
     - The loop bench at every corner (row det_jitter).
   * - D2
     - A band hop keeps locked and gate_en high while its periods miss 60 ps, and hop_codes comes from
       64-cycle counts that can be off by up to about three counts, beyond the TDC's range.
     - misses a row
     - A landing beyond the TDC's range reads 0 or 8, and the hop then counts the divided clock for 64
       cycles and shifts the code on the counted slope, so it does not depend on hop_codes alone. The
       spread during a hop is still over 60 ps after three recorded attempts.
     - The logic bench's hop case with hop_codes written 42 codes short, and the model's ramp case.
       Listed as band_hop in signoff/pending (doc/notes/model_band_hop.md).
   * - D3
     - The select window closes 175 ps after the ring's own edge at ff_cold and 226 ps at tt, so a 300 ps
       late reference misses it, the step is not injected on its first edge, and agree_pct misses at
       ff_cold (22.7 %).
     - misses a row
     - The stay node is precharged only once the reference has risen or some time after the window,
       so a late reference is still injected (doc/notes/refbuf_late_reference.md).
     - ``make inject`` with a late reference at every corner, and the loop bench (row
       model_agreement).
   * - D4
     - At ss_hot the lock code is near 23, so the slope count's span of x − 32 to x + 32 leaves the code
       range.
     - none
     - No fault: the span is moved to stay within 0 to 127 (rtl/README.md, band search, step 6), and
       sim/model.py's slope_gains does the same.
     - tests/test_model.py (slope count near the bottom and the top of a band).
   * - D5
     - Three empty samples while the ring runs free would make loss of reference take 4.67 divided
       periods during a hop.
     - none
     - No fault: the hop keeps the two-sample rule, and three samples apply only in the states with the
       gate closed. The free ring's ratio is up to 2.6 (ff_cold, band 7 at code 127, 75 MHz), below the
       3 that three samples allow.
     - rtl/README.md. No bench stops the reference during a hop.
   * - D6
     - The loop bench at ss_cold took 2365 s with its block benches, over 30 minutes a corner, and the
       whole sign-off with the fault reruns can pass 240 CPU-minutes.
     - degrades margin
     - Shorter block benches for the model and the loop bench. The loop bench's CPU is printed
       per corner, and .ci/run prints the whole.
     - CI's printed wall and CPU time.
   * - D7
     - Clearing cgate's flops while the bias is off cuts the last high phase short when reset comes
       during a pulse.
     - low
     - Accepted: that pulse is the ring's last before the bias stops, with `locked` already low. The
       clear keeps clk_out low for the whole reset, which the first pulse after reset needs.
     - ``make gate_reset`` at every corner and crossing (doc/notes/cgate_reset_clear.md).
   * - D8
     - ff_hot had no closed-loop figure.
     - low
     - Run at every corner.
     - The loop bench at ff_hot.
   * - D9
     - The plan's gain formula gives 0.163 to 0.181 with its own figures, below the stated 0.2.
     - none
     - No change: the model's cold starts measured 0.175 to 0.257, and loop_bandwidth is met at every
       corner and both references.
     - The model bench (rows loop_bandwidth and loop_peaking).
   * - D10
     - The first acquisition updates could use codes from a hold or restart edge.
     - none
     - No fault: the frame in progress finishes its restart and the first acquisition update uses the
       first edge after it (rtl/README.md, lock entry).
     - The logic bench's lock-entry cadence case (restart codes never move the DAC).
   * - D11
     - lock_cycles of 20 at every corner can't be a lock time.
     - none
     - No fault: the row counts the cycles held in lock at the end of the run. The lock time is the
       model's lock_us.
     - The model bench (row lock_time).

Faults met while drawing the TDC and cutting the loop's run time
----------------------------------------------------------------

These came from the extraction of the drawn TDC, its mismatch bench, and the closed-loop run's cycle
count. Each has a note under doc/notes/. Rows T11 to T14 came from a review of the change that T8
led to (the DAC port on two edges and the floor on ki_fine), read with only the specification and
the changed plan, with the logic's testbenches, the structural timing look and the model run at five
corners; the closed loop on transistors was not part of that review.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 30 22

   * - #
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - T1
     - The TSPC flop's keeper was switched by qb, which still holds the last reading when the clock
       rises, so a flop that had read zero could read zero again with its data high (tt sample 17 off by
       116 ps on the schematic; flop 0 and the centre flop stuck at zero on the extraction).
     - high
     - The keeper is switched by an inverter on y, which is low at every clock edge
       (doc/notes/tdc_flop_keeper.md).
     - The closed loop at five corners, where conversions follow each other and each flop starts
       from its last reading. The tdc bench clears the flops before each conversion, so it finds the
       threshold but does not exercise the history.
   * - T2
     - The MIM in the TDC's stop delay moved with the passives, so the trim search ended on its rails at
       ss_cold_lowrc and ff_hot_highrc.
     - high
     - Stop delay of three loaded replica taps, a starved clock inverter and a MOS gate capacitor; the
       crossings now read the codes of their sign-off corners (doc/notes/tdc_stop_load.md).
     - ``make trim_search`` at the corners and crossings.
   * - T3
     - The extracted taps are 1.7 times slower than the schematic's (169.5 against 104.3 ps at tt), and
       255 to 267 ps at the slow corners, because the tap wire is 2.8 fF against the 1 fF estimate.
     - high
     - Four units in every control pair with the switches widened with them (XN1 0.84, XP2 1.68) give
       78.7 to 151.0 ps on the retrimmed drawing (doc/notes/tdc_layout_extraction.md, attempts 1 and
       2).
     - ``benches/tdc_tap.sp`` and tdclin on the extraction at five corners.
   * - T4
     - Mismatch moves the centre threshold by 17 to 43 ps (sigma) against a trim range of about 55 ps
       either way, so some samples end on a rail. Most of it comes from the minimum NMOS switches on slow
       starved edges, which have 55 mV of threshold sigma at W=0.42 in this kit
       (doc/notes/tdc_offset_mismatch.md).
     - misses a row
     - Switches at twice the width, the flop's decision pair at W=1.26 and trim devices at W=0.84 meet
       the row at every corner on the retrimmed drawing's extraction (12.78 ps at most in the CI run).
       Mismatch still takes some searches to code 0 at ss_cold (0 to 6 over 20 samples), which leaves
       no margin there, though every sample meets the row.
     - The tdc bench in both configurations.
   * - T5
     - Lock entry moved one acquisition step a frame, so the closed-loop run took 96 to 111 reference
       cycles and CI 40 minutes.
     - medium
     - Three acquisition steps a frame (a frame has no latency, so its gain is 0.4 to 0.9), an 8-code lock
       run and a 12-cycle bias step; 20 to 26 fewer cycles a corner (doc/notes/loop_bench_cpu.md).
     - ``make logic_smoke`` (lock-entry cadence), the logic bench, lock_transistors at every corner.
   * - T6
     - An 8-code lock-run mean left the integrator's fraction on even sixteenths, and the model's 60 ps
       bandwidth at tt fell to 2.90 MHz on some lock paths.
     - medium
     - The fine gear starts from the rounded mean with the fraction at one half
       (doc/notes/logic_fine_fraction.md).
     - loop_bandwidth at every corner.
   * - T7
     - The model's bandwidth at 40 and 60 ps depends on the fine gear's state after lock (2.0 to 6.1 MHz
       at ff_cold and 75 MHz across trims one code apart).
     - medium
     - Open: a measurement over several lock states, or whole-code fine steps
       (doc/notes/logic_fine_fraction.md).
     - loop_bandwidth.
   * - T8
     - In lock the error that a code gives depended on the code before it (code 52 gave 11.3 ps after
       53 and 19.8 ps after 51 at ff_hot), because the fine gear judged the first cycle after a step and
       a one-LSB DAC step settles over about 2 ns. With the retrimmed TDC the centre threshold fell
       inside code 52's range, the code walked over three values and det_jitter reached 62.11 ps
       (model_agreement 22.9 %). The "threshold 15 to 20 ps later than the static bench" read earlier
       was mostly the two benches' definitions of error.
     - misses a row
     - A fine decision reaches the DAC port on the falling edge before the code register takes it, so
       the judged cycle starts about 5 ns after the step (row T11). ff_hot dithers on two codes, 24.16 ps
       and 7.2 % since the multiplexer stopped hurrying a late reference's edge
       (doc/notes/loop_fine_settling.md, doc/notes/refbuf_late_edge_carry.md). The walk is avoided
       rather than removed: a ring 0.4 % slower put a lock code within a few ps of the threshold at
       ss_cold and ff_cold and brought it back (44.86 and 45.54 ps).
     - det_jitter and model_agreement at five corners; the logic testbench's early-port check.
   * - T9
     - A retrimmed cell resets through the minimum XP1 and XN2, about 0.3 ns a cell at ss_cold, so
       the stop path needs 1.7 ns to clear. The benches' early stops met a path still resetting, and
       q0 read late by about 125 ps at ss_cold.
     - medium
     - The benches start the conversion at 4 ns (doc/notes/tdc_bench_clear.md). In the loop the clear
       comes half a reference period before the next conversion, which leaves about 2.5 ns at 100 MHz.
     - tdclin at ss_cold.
   * - T10
     - The offset bench took 22 conversions and 63 to 90 CPU-s a sample, and its q5 bracket failed at
       ss_hot; the linearity sweep's fixed range missed q0 on slow taps.
     - medium
     - Both benches bracket each threshold from the tap and clock crossings they measure: 8 to 18
       conversions a sample and 20 to 50 a sweep, about half the CPU. The offset bench then runs the
       clear only in its first conversion and restores its state in the others, which takes a sample
       to 45 % of that again, 7 to 11 CPU-s on an idle machine (doc/notes/tdc_offset_bench.md,
       attempts 5 and 7). The 100 samples now run in the models configuration.
     - tests/test_tdc.py; CI's printed CPU time.
   * - T11
     - Reviewed change, the DAC port on two edges: the falling-edge register took the fine codes from
       the prepared add, so the add and the control decode sat in a half cycle and
       ``make logic_timing`` fell from +0.008 to −0.822 ns (ss_100C_1v60, no placement).
     - misses a row
     - The fine codes are registered on the rising edge before, and the falling edge moves only after a
       rising edge that left the integrator and the fine gains alone, and the code register and the port
       share one next-value decode. ``make logic_timing`` gave 0.001 ns, with no margin left for the
       logic's flow and its 5 % derate. In the routed flow (5 % derate, 45 to 55 % duty, clock tree) the
       count's paths first missed by 1.46 ns. With the count also captured one-hot and the lock events
       resolved ahead of its pick, the half-cycle paths into the rising-edge registers meet, and what
       misses are falling-edge flops to the ports, the TDC word's read-back worst
       (doc/notes/logic_flow_timing.md).
     - logic_setup_slack (the flow bench), open after three attempts.
   * - T12
     - Reviewed change: at ff_cold and 75 MHz one LSB is 47.6 ps of eight-period error, and with the
       early port the fine gear tracked a 40 ps modulation at −2.5 to −3.0 dB in band, so bw_mhz fell
       to 1.68 MHz. With the floor of 10 on ki_fine it is 2.85 to 5.50 MHz over 26 lock paths, but the
       in-band gain is only 0.2 to 0.5 dB above −3 dB.
     - risk
     - Superseded by row T14. A finer DAC step at the low bands would take the margin back.
     - loop_bandwidth at every corner and reference.
   * - T13
     - Reviewed change: with the reference stopped low right after an early move, the port and the
       code register differ by one code until the reference returns (201 ns at 100 MHz in the
       reviewer's testbench). The relock preloads from the code register.
     - cosmetic
     - None needed. The ring runs free while the reference is away.
     - The logic testbench's loss-of-reference cases.
   * - T14
     - Reviewed change: every ki_fine that the band search sets is now above 8, so the lock detector
       always accepts three adjacent codes as settled, about 83 ps of spread at ff_cold and 75 MHz.
       The reviewer saw two codes in nine locks there.
     - misses a row
     - ki_fine from 9 to 12 is held at 8, half a code, so the dither stays on two codes wherever a code
       exceeds about 27 ps. A drift across a code still spreads 70.05 ps at ss_cold and 75 MHz over
       60 held cycles, after three attempts (doc/notes/loop_75mhz_dither.md).
     - ``make loop_75`` and ``make loop_refs`` (outside CI); loop_bandwidth; det_jitter_75mhz.
   * - T15
     - Very near its threshold the centre flop's y node hangs near mid-rail for a few ns, so q4 can
       still be 0.8 to 1.0 V when the logic samples it 5 ns after the stop (tt and ss_hot in the
       offset bench). The capture flop, the count and the DAC port's falling-edge register then read
       one undecided level, and the port's seven bits could split between the two fine codes for half
       a cycle.
     - risk
     - Open. The logic's flow should drive the port's select from one buffer of q[4]; a second
       decision stage in the TDC would give q4 time to settle.
     - Not covered. No bench looks for a split code at the port.

Cases from the clock gating of the logic
----------------------------------------

The logic's power in lock was taken down by gating the clock of the registers that hold still in lock
(doc/notes/logic_power.md, attempt 2). These are the faults met on the way and the ones the change
could bring.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - The first gated run took a gate's enable from a deep compare of the filter's step sizes, and
       setup fell to −2.13 ns on that enable (build/flow_p1).
     - misses a row
     - The step sizes load in three stages, the later two on a flag flop, so every enable is a flop
       or a short decode (doc/notes/logic_gate_enable_depth.md).
     - logic_setup_slack (the flow bench); every enable meets in build/flow_p4.
   * - G2
     - CTS balanced the gated branches with 16 delay buffers ahead of the ungated tree, which cost the
       half-cycle paths to the ports 1 ns (build/flow_p3, −1.671 ns).
     - misses a row
     - CTS without the gates' insertion delay. The gated flops see their clock later, and hold is
       0.120 ns at the fast corner (doc/notes/logic_gate_latency.md).
     - logic_setup_slack and logic_hold_slack (the flow bench).
   * - G3
     - The gates exist only in the flow's netlist. The RTL benches, the co-simulation and the RTL
       equivalence cannot see a gate whose enable misses a change of its registers, or a gated clock
       that glitches.
     - risk
     - Only the kit's latch-based gate is used. ``make logic_routed`` runs the logic testbench with the
       routed netlist beside the RTL. On build/flow_p4 the two agreed on all 34363 compares up to the
       first loss-of-reference case, where a clk_div sample within 100 ps of a reference edge fell the
       other way (doc/notes/logic_gate_level.md). With one gate's enable held low in a copy, the
       comparison differed after 22 to 1822 compares.
     - ``make logic_routed FLOW_RUN=build/flow_p4``, outside CI. CI's own flow run is not compared.
   * - G4
     - The gates' enables are not in the testbench's VCD, so report_power takes their activity from
       propagation, which is exact only when the enable's sources hold still.
     - degrades margin
     - flow/figures.py counts the gates whose enable moved or was not reached (gates_estimated, 0 in
       build/flow_p4) and fails when a gated flop sees a clock other than its gate's.
     - tests/test_flow.py; the flow bench's power_mw.
   * - G5
     - The falling-edge flops (the TDC word's capture, the count and the DAC port's register) stay
       ungated, because the kit has no negative-edge integrated gate.
     - cosmetic
     - None needed. They are few and most of them move in lock.
     - The flow bench's gated_flops.

Cases from the reading of the drawn-TDC landing
-----------------------------------------------

Three reviewers read the landed design, each hunting one kind of fault, and one more read the changed
plan. E5 is closed. E1 to E4 and E6 to E12 are still open, and each waits for the part named in its
last column. E13 and E14 are the lesser faults of that reading, and E15 is a margin that the noise
budget showed afterwards.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - In lock the loop dithers across the centre flop's threshold, and the TSPC flop only holds its
       node. At ss_cold, 0.4 ps from the threshold, q4 rises 1.69 ns after the stop and falls back at
       4.71 ns, and within 0.001 ps it is still at 1.29 V 7.9 ns after the stop, while the logic reads
       it about 4.9 ns after the stop into the count, the word and seven port flops.
     - high
     - Open. The flop's second stage must regenerate, q[4] must reach the logic through one buffer,
       and the loop deck must load q as the logic's pins do.
     - Not built yet: the decision bench for row tdc_decision (on signoff/pending).
   * - E2
     - A reference 300 ps early at 800 MHz is injected 89.8 ps late at ss_hot and 52.5 ps late at
       ss_cold, because it meets the window's opening, and the model passes it the instant the window
       opens.
     - misses a row
     - Open. The inject bench must measure the early pass delay at each corner, and the model carry it.
     - Not built yet.
   * - E3
     - A reference that rises 140 ps before sel leaves the pass and stay pair half on for the whole
       window, and the ring's edge leaves the multiplexer 176 ps late.
     - misses a row
     - Open. The pass and stay pair must latch either way.
     - Not built yet.
   * - E4
     - band_high at ss_hot stands on 2 fF guessed wires a node, while the drawn TDC's tap wire came
       out 2.8 fF where 1 fF was guessed. The DAC draws 1.65 to 2.88 mW at tt, over its 0.8 mW share.
     - degrades margin
     - Open. Wire loads per micrometre from the TDC's extraction, band 7 at code 127 at least 880 MHz at
       ss_hot and ss_cold, and the DAC inside its share.
     - band_high at every corner once the loads are estimated.
   * - E5
     - Under mismatch the trim search ended on code 0 at ss_hot, the nominal code three above the
       low rail.
     - misses a row
     - Clock buffer at 5 I_t centres the code; trim weighted by width.
     - Row tdc_trim_inside, on the core's calibration path.
   * - E6
     - The half-cycle path from the falling-edge capture to the rising-edge registers has 0.001 ns in
       the structural look, with no derate, an ideal 50 % clock and no clock tree.
     - misses a row
     - The logic's flow times the routed logic with the derate, the reference's duty and the clock tree.
     - logic_setup_slack (the flow bench).
   * - E7
     - The hop's deadbeat step is held in 9 bits and wraps at ki_acq 10 and scale 10 with count 0,
       moving 3.3 codes instead of 35.3.
     - misses a row
     - Open. Step words as wide as the integrator's, and a logic bench case at scale 12 with ki_acq 11.
     - Not built yet.
   * - E8
     - Bandwidth and peaking are read at 40 and 60 ps, below 1.5 DAC steps at ss_cold and 75 MHz, where
       the loop answers with its own limit cycle.
     - misses a row
     - Open. Amplitudes of 2 and 3 DAC steps, whole modulation periods, several lock states.
     - loop_bandwidth and loop_peaking once the model bench is changed.
   * - E9
     - The injection absorbs a phase step within a cycle, so a model with twice the DAC step still meets
       model_agreement.
     - degrades margin
     - Open. A held reference frequency step in the loop bench, compared code by code with the model.
     - Not built yet: row model_agreement_frequency (on signoff/pending).
   * - E10
     - The TDC benches bias the taps from a typed-in table of currents, so a change in the DAC never
       reaches the TDC rows.
     - degrades margin
     - Open. The offset bench biases the taps from the DAC at the lock code, the linearity bench
       still from the table.
     - Not built yet for the linearity bench.
   * - E11
     - dj_pp_ps starts its window where the code first settles, so an early locked cycle with a 3-LSB
       excursion drops out, and the step's own cycle is counted.
     - degrades margin
     - Open. The window follows the lock flag alone, and the README says which cycles it covers.
     - Not built yet.
   * - E12
     - A 3-LSB frequency step resets the lock count, and the added loop cycles cost about 150 CPU-s a
       corner.
     - degrades margin
     - Open. lock_cycles counts settled cycles in each segment.
     - Not built yet.
   * - E15
     - The random-jitter estimate is set by the DAC's bias noise: 7.0 of 7.035 ps at tt and up to
       10.5 of 10.506 ps at ff_cold, against the architecture's 2 ps share. Three quarters comes from
       the beta multiplier at about 8.5 uA, whose relative current noise reaches the starve gates
       unfiltered up to about 20 MHz.
     - risk
     - Open. The row holds at tt with 5 ps to spare. A filter on the starve bias or a quieter
       reference branch would take the margin back; the DAC's power is due to change as well.
     - random_jitter at tt and random_jitter_corners (the budget bench, doc/notes/budget.md).
   * - E13
     - Status bit 6 read lor after its synchroniser into clk_ref, which cannot move while clk_ref is
       stopped, so a host read lor = 0 during a loss of reference.
     - degrades margin
     - The bit reads the lor flop in the clk_div domain, asynchronously to the read port.
     - ``make logic_smoke``: the loss-of-reference case reads status while the reference is away, and
       failed 32 times with the synchronised bit.
   * - E14
     - Row L10 named a pending entry that had been removed.
     - cosmetic
     - L10 now names the stop path's fix and the runs at the crossings.
     - This table.
