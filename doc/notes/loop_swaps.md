# Closing the loop block by block

The loop was first closed with every analog block replaced by its behavioural stand-in (model/standins/) and the real logic in d_cosim. The stand-ins were then swapped for the transistor blocks one at a time, in the order the blocks could be run. Every run is `python3 sim/loop.py` at tt, with the band, preset and length given in the table. Figures come from sim/measure.py, CPU time is ngspice's own, and run folders are under build/runs/loop/.

## Results

| Blocks on transistors | Run folder | Band, preset, cycles | Locked at cycle | lock_cycles | dj_pp_ps | spread_ps | power_mw | CPU (s) | MOSFETs |
|---|---|---|---|---|---|---|---|---|---|
| none | tt_refbuf_line_dac_tdc_div8_cgate | 5, 35, 72 | 42 | 30 | 32.2 | 4.1 | | 75 | 38 |
| none, 19 LSB preset error | tt_all_standins_p25 | 5, 25, 72 | 56 | 16 | 32.4 | 16.7 | | 68 | 38 |
| cgate | tt_refbuf_line_dac_tdc_div8 | 3, 45, 72 | 44 | 28 | 37.0 | 15.4 | 1.01 | 148 | 104 |
| cgate, div8 | tt_refbuf_line_dac_tdc | 3, 45, 72 | 44 | 28 | 30.3 | 8.3 | 1.09 | 230 | 164 |
| cgate, div8, refbuf | tt_line_dac_tdc | 3, 45, 72 | never | 0 | | | | 142 | 223 |
| cgate, div8, refbuf | tt_line_dac_tdc_p88 | 3, 88, 72 | 57 | 15 | 49.1 | 45.6 | 1.26 | 156 | 223 |
| cgate, div8, refbuf, tdc | tt_line_dac_p80 | 5, 80, 80 | 55 | 25 | 62.0 | 53.6 | 1.34 | 260 | 357 |
| every block | tt (since replaced) | 5, 35, 80 | 55, then lost | 0 | | 167 | | 302 | 475 |
| every block | tt | 5, 38, 80 | 52, then lost | 0 | | 9.0 | | 390 | 475 |

Power is the mean vdda power over the locked window and covers only the blocks on transistors, because the stand-ins draw nothing from vdda. The cgate and div8 rows still had buf_1 interface cells (76 devices). The interface is now 19 inv_1 cells (38 devices), and the whole loop is 475 MOSFETs. The stand-in line was refitted from band 3 to band 5 between the rows, so presets differ between rows.

## What each swap showed

The clock gate and the divider went in without a change to the loop. The divider releases its restart on the first ref_sync edge after rst_n, as the stand-in does, because the held ring shows no rising edge at the restarting reference edge.

With the first transistor refbuf the ring ran about 100 ps a period slower than with the stand-in multiplexer, since the line stand-in had been fitted around the stand-in's delay. From dac_preset 45 the first error was about 1 ns, the reference fell outside the window, and the loop hunted between the rails. From dac_preset 88 it locked, but the eight periods split into two groups, about 1270 ps while the reference was high and 1227 ps while it was low. That multiplexer was an AOI22 whose ring pull-up had a reference-gated device in parallel, so the ring's drive changed with the reference level. The refbuf now uses two tri-state inverters, and the TDC row above still shows the old multiplexer (1274 and 1230 ps).

The transistor TDC locked the loop with the same two-group spread. It needs vtn and vtp near the levels of its diode pair at 33 to 40 uA (0.87 to 0.92 V and 0.46 to 0.50 V at tt), and the DAC stand-in was changed to give them. With the earlier levels (0.70 V and 1.09 V) every tap stayed empty and the code ran to 127.

With every block on transistors the first run (DAC before its start-up fix) never biased the line. The DAC's unit reference took about 2 us to charge 1.8 pF of sink gates, against a bias step of 160 ns, so vbn was still 0 V at lock entry. The DAC has since been fixed. From code 35 the loop acquired, overshot to 79 and declared lock at cycle 55, then lost the phase. From code 38 (the deck's default, about 300 ps of first error at 20 ps a code) it overshot to 73, declared lock at cycle 52 and lost the phase in the same way. At the end the ring ran free at about 1237 ps with no injected period, and the code crept up by one every four cycles.

## Lock lost on transistors

Two things combine. About one cycle after lock is declared the ring period steps from 1250 to 1257 ps at an unchanged code (53), while vbn moves from 1.002 to 1.017 V. The step comes as the logic asserts gate_en and the clock gate starts to switch. Its load on mux_out changes, and the vbn shift suggests that switching couples into the line's bias, which has no decoupling of its own. The fine gear corrects about one code every four cycles, so the ring's eighth edge drifts about 55 ps later each cycle.

That drift would be harmless if injection held, but the refbuf's injection flop is slow. pass rises about 262 ps after sel, and at the locked phase sel rises about 270 ps before the ring's edge at the ring node. The internal reference reaches the multiplexer 119 ps after ref_in, and pass arrives only 6 to 21 ps before it. Once the ring drifts 20 ps late, pass comes after the reference edge, the reference is no longer passed, and the ring runs free. A few cycles later the window opens after the reference has risen, which the qualification then refuses. The debug run (build/runs/loop/debug, the deck with more signals written, tt, transistors) shows, for example, sel at -127 ps, pass at +135 ps and the internal reference at +119 ps, all against ref_in.

The window must be open at the multiplexer well before the reference arrives. Either the refbuf makes pass within about 100 ps of sel (for example sel gated with a flop output that has already settled), or the divider opens the window earlier than 300 ps after the falling edge. The step at gate_en should also be checked on the line and gate benches, because 0.5 % at lock is about three DAC steps. A capacitor on vbn and vbp would show whether the bias shift is the cause.
