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
     - ``make loop CORNER=tt`` from a ring 300 ps slow (row lock_transistors_tt) and
       ``make tdc_window`` (counts 8 to 0, monotonic, for ring edges 900 ps early to 900 ps late).
       Model presets of ±300 and ±1000 ps with a random divider phase are not built yet.
   * - 2
     - A reference stuck high passed through the window just after the ring's falling edge, the runt died
       in the starved stages, and the ring stalled.
     - blocks
     - Injection is qualified by the reference seen low when the window opens, and the window opens
       about two stage delays after the falling edge.
     - ``make refstop CORNER=tt`` (refbuf, line, dac and div8 on transistors, reference stopping high and
       low at two phases). model_checks is not built yet.
   * - 3
     - Loss of reference crossed into the stopped clk_ref, so gate_en never fell.
     - blocks
     - Sticky reference flag sampled in the clk_div domain, driving cgate's enable directly.
     - Not built yet (loss-of-reference logic and the loss_of_reference row).
   * - 4
     - A floor binary search kept a band that can't reach the target and raised no fault.
     - blocks
     - Recount the chosen band and its neighbour, keep the count nearer 64, cal_fail outside 64 ± 5.
     - Not built yet (band search; the logic bench's unreachable-band case).
   * - 5
     - A loss of reference during band search resumed at lock entry in the wrong band. Loss of lock fired
       during every acquisition.
     - misses a row
     - Restart from the bias step before lock, preload the integrator after lock, arm loss of lock only
       once locked.
     - Loss of lock armed only in the locked state: ``make logic_smoke``. The rest is not built yet.
   * - 6
     - The filter treated the middle of code 4 as zero, so the loop rested up to a step off.
     - misses a row
     - Odd error 2·count − 9 about the trimmed fifth flop, bang-bang on that flop in lock.
     - ``make logic_smoke`` (sign and gears). dj_pp_ps from ``make loop CORNER=tt`` (row det_jitter).
   * - 7
     - A tap of this kit is 70 to 180 ps, so a centred multi-bit code breaks the jitter limit.
     - blocks
     - Bang-bang fine lock on the centre flop, flash taps for acquisition only.
     - Tap delay at tt and ss_cold in ``doc/notes/tdc_tap_delay.md``. The tdclin bench (tdc_step) is not
       built yet.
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
     - Replica bias in the DAC. loop_bandwidth and loop_peaking need the model, which is not built yet.
   * - 10
     - The edge that captures the TDC code was not fixed, so transistors and model could differ by a
       cycle of latency.
     - misses a row
     - Code captured on clk_ref's falling edge, DAC register on the next rising edge, stated in the RTL.
     - ``make logic_smoke`` and ``make cosim_smoke`` (latency_cycles = 2); the code sequence printed by
       ``make loop``. model_agreement is not built yet.
   * - 11
     - The benches as planned needed 5 to 13 CPU-hours.
     - degrades margin
     - A CPU table per bench, at most 500 MOSFETs in the loop.
     - ``make loop`` prints the deck's MOSFET count (477) and ngspice's CPU time (about 450 s at tt for
       96 reference cycles, plus about 3 minutes for the band bench and the short preset run).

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
     - Phase part: the restart in the logic and div8. The rest is not built yet.
   * - S3
     - A band accepted near the end of its DAC reach loses lock when the supply or temperature drifts
       within its range.
     - misses a row
     - DAC reach and band overlap sized for full drift from any accepted band, with a model run that
       ramps supply and temperature.
     - Not built yet (model).
   * - S4
     - The output reopened before relock when the reference returned.
     - misses a row
     - gate_en is high only in the locked state. Holding lor until the sequencer has seen it comes with
       the loss-of-reference logic.
     - gate_en: ``make logic_smoke``. The rest is not built yet.
   * - S5
     - The bandwidth row could pass on the acquisition gear while the locked bang-bang gear misses 2 MHz.
     - misses a row
     - Measure bandwidth and peaking in the locked gear at stated small and large amplitudes.
     - Not built yet (model).

Cases from the reading of the changed plan
------------------------------------------

The changed plan clears the TDC start on the reference's falling edge, holds the ring on the reference
during the divider restart, and clocks the divider from the line output. It was read the same way.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The line inverts, so while the multiplexer passes the low reference the ring sits high. Counting
       the first ring edge after the restart started the ring from the reference's falling edge, about
       4 ns off at 100 MHz, and the integral-only filter never locked in a cycle-level model.
     - blocks
     - div8 keeps its own restart latch. rst_n low sets it, and the first rising edge of the buffered
       reference after release clears it and closes the window, so the ring restarts from the
       reference's rising edge.
     - ``make loop CORNER=tt`` from a 300 ps preset; ``doc/notes/div8_restart.md``.
   * - C2
     - The release of div_rst_n on clk_ref's falling edge raced the ring edge it had to precede, within
       about 0.2 ns at tt.
     - degrades margin
     - Removed with C1. The release now has half a reference period before the edge that clears the
       latch.
     - As C1.
   * - C3
     - Band search accepts 64 ± 5 counts, up to about 850 ps of eight-period error, while lock entry pulls
       in only about −500 to +300 ps, so a cold start could slip forever.
     - blocks
     - Preload the integrator from the kept count and recount with a tighter window before lock entry,
       with ±800 ps cold starts in the model bench.
     - Not built yet (band search, model).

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
