# Closing the loop block by block

The loop was first closed with every analog block replaced by its behavioural stand-in (model/) and the real logic in d_cosim. The stand-ins were then swapped for the transistor blocks one at a time, in the order the blocks could be run. Every run is `python3 sim/loop.py` at tt with the deck's defaults (80 reference cycles, band 5, dac_preset 35) unless the table says otherwise. Figures come from sim/measure.py, and CPU time is ngspice's own. Runs made before the deck went to 80 cycles used 72.

## Results

| Blocks on transistors | Run folder (build/runs/loop/) | Cycles, preset | Lock | Locked at cycle | lock_cycles | dj_pp_ps | spread_ps | CPU (s) | MOSFETs |
|---|---|---|---|---|---|---|---|---|---|
| none (stand-ins) | tt_refbuf_line_dac_tdc_div8_cgate | 72, 35 | yes | 42 | 30 | 32.2 | 4.1 | 75 | 38 |
| none (stand-ins), 19 LSB error | tt_all_standins_p25 | 72, 25 | yes | 56 | 16 | 32.4 | 16.7 | 68 | 38 |
| cgate | tt_refbuf_line_dac_tdc_div8 | 72, band 3, 45 | yes | 44 | 28 | 37.0 | 15.4 | 148 | 104 |
| cgate, div8 | tt_refbuf_line_dac_tdc | 72, band 3, 45 | yes | 44 | 28 | 30.3 | 8.3 | 230 | 164 |
| cgate, div8, refbuf | tt_line_dac_tdc | 72, band 3, 45 | no | | 0 | | | 142 | 223 |
| cgate, div8, refbuf | tt_line_dac_tdc_p88 | 72, band 3, 88 | yes | 57 | 15 | 49.1 | 45.6 | 156 | 223 |
| every block | tt | 72, 35 | no | | 0 | | | 190 | 513 |

The first three rows with the cgate and div8 swaps still used buf_1 interface cells (76 devices). The interface is now 19 inv_1 cells (38 devices), which brings the whole loop to 475 MOSFETs with the present blocks. The stand-in figures carry no power, because the stand-ins draw nothing from vdda.

## What each swap showed

The clock gate and the divider went in without a change to the loop. The divider's own restart latch releases on the first ref_sync edge after rst_n, as the stand-in does.

With the transistor refbuf the ring ran about 100 ps a period slower than with the stand-in multiplexer, since the line stand-in had been fitted around the stand-in's delay. From dac_preset 45 the first error was about 1 ns, the reference fell outside the window, and the loop hunted between the rails. From dac_preset 88 it locked, but the eight periods split into two groups, about 1270 ps while the reference is high and 1227 ps while it is low. The multiplexer is an AOI22, and its pull-up for the ring path (XMm8 and XMm7 under XMm5 and XMm6) has the reference-gated device XMm6 in parallel with XMm5. The ring's falling edge is therefore pulled up through one device while the reference is high and through two while it is low, which moves the ring delay by about 20 ps each half period. The refbuf needs a ring path whose drive does not depend on the reference, for example two tri-state inverters (ring enabled by stay, reference enabled by pass) in place of the AOI22.

With every block on transistors the DAC never came up. The beta multiplier starts (pgate 0.64 V, ngate 0.77 V), but the unit reference nref carries the gates of 247 sink units, about 1.8 pF, from a single 0.6 uA unit, so it needs about 2 us to settle. The bias step of the logic lasts 16 reference cycles (160 ns), so at lock entry vbn was still at 0 V, the ring barely ran and the code went to 127. A transient bench of the DAC alone (en rising at 20 ns) shows vbn at 0 V after 300 ns, while the same circuit with en high at the operating point gives vbn = 0.99 V. The DAC needs a stronger drive on nref (or a precharge of nref at enable) so that it settles within the bias step.
