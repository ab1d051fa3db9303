# DAC code steps settling over tens of ns

## Cause

In the closed loop at ss_hot (band 7, code 15 to 16) the eight-period error kept drifting for five reference cycles at a held code, and the bang-bang fine gear turned into a limit cycle of about 100 ps. The loop expects a code change to be complete in the cycle after the update, because its latency is exactly two reference cycles.

The dac_settle deck shows where the time went. With the DAC as it was (commit bf62c99), a one-LSB step at ss_hot took 33 to 47 ns to come within 10 % (table below). Two things were slow.

The first was the output diodes. They carry the sum current itself, about 20 to 60 uA, and not the 1 mS of gm that the decoupling was sized for. At ss_hot and code 15 the vbp diode carried 26 uA at a gm of 0.11 mS and the vbn diode 25 uA at 0.13 mS (operating point of the old DAC with the line's starve devices as load, run folder build/runs/line/settle/old_probe_ss_hot). Each sat on 0.8 pF of MIM plus the line's starve gates (about 0.36 pF on vbp and 0.18 pF on vbn), which gives time constants of about 11 and 8 ns in series.

The second was nref, which holds the gates of all the L = 2 um sink units. A bit that turned off let its tail fall to 0 V, so its sinks went into triode and took gate charge from nref, while a bit that turned on gave charge back. nref has about 2.2 pF and its diode had a gm of 0.15 mS at ss_hot, so it recovered with a time constant of about 15 ns. The units run near weak inversion, so 0.1 mV on nref moves the whole sum by about 0.3 LSB at ss_hot. With the faster output path of the fix below but the old switches, about 70 % of a 15 to 16 step still arrived over 20 ns (build/runs/line/settle/v3_ss_hot_b7c15).

The tails also threw charge into the output node as their bits turned on, so the old DAC overshot. In the first reference cycle after a 15 to 16 step the eight-period error moved by 82 ps, in the second by 56 ps, and it settled at 23 ps. A bang-bang loop that judges each code in the cycle after it sees a step three times too large and then a drift against it, which is the limit cycle of the closed loop.

## Fix

The sinks now sum into a small PMOS diode (vsum). Two PMOS mirrors copy the sum four times into the vbn diode and four times into an NMOS diode (nsum) at low overdrive, and an NMOS mirror copies nsum four times again into the vbp diode. The line's starve gates thus hang on diodes with 4 and 16 times the gm of the sum. The nsum branch keeps the vbp mirror saturated with vbp down at 0.2 V. A mirror straight from vbn left saturation at high codes and lost up to 22 % of the vbp current at tt.

Every bit now steers its unit current instead of switching it off. A second NMOS switch, driven by an inverter inside the DAC, takes the current into a spill diode while the bit is low, so no sink ever leaves saturation. The spill diode has half the width of the sum's diode, which puts it level with vsum near code 45 and within 0.2 V of it from code 0 to about 75. A tail therefore moves little when its bit changes side, and little charge is thrown into vsum. An earlier version fed the idle sinks from vdd through a PMOS instead. That kept them saturated but parked the tails at vdd, and each tail then dumped its charge into vsum as the bit turned on, which made the ring slower by 20 to 40 ps for two periods after every step (build/runs/line/settle/v5_ss_hot_b7c15).

The bias MIMs shrank from 0.8 pF to 0.2 pF. Without them the ring's switching left 18 mV of ripple on vbn at ss_hot, and with 0.2 pF it leaves 8 mV. The reference was doubled (60 pgate units, 120 NMOS units on nref), so nref recovers faster from what kick is left. The TDC replica now takes its gate from vsum, so the tap current is exactly as before.

The two mirrors into vbp lose some current to channel-length modulation, and how much depends on the corner and the code. With 16 units the vbp current at ss_hot is 2 % below the old DAC at code 0 and 8 % below at code 127 (dac_bias deck, build/runs/line/settle/bias_m16_ss_hot). We first used 18 units, which put it 10 % above at code 0. The ring then ran faster at low codes, ss_hot locked in band 7 near code 10 instead of 15, and the first closed loop with it hopped down a band at the bottom rail (code 8) and lost lock (build/runs/line/loop_ss_hot). vbn and the TDC replica currents are unchanged to 0.01 %. The DAC has 66 MOSFETs where it had 41, which takes the transistor loop from 479 to 504 MOSFETs, four over its budget of 500. The bits, the floor and the reference ratio are unchanged, so the code-to-current law of the sinks is as before.

## Settling bench

The dac_settle deck runs the DAC into the ring closed through refbuf, with div8, cgate and the real TDC block on vtn and vtp. The code enters through standard-cell buffers and changes at 20 ns. Every case runs twice from the same start, the second time with the code held, and settling is read from the difference of the two. That removes the ring's own drift after start-up (the period shortens by about 0.07 ps every ns at ss_hot in band 7, with vbn and vbp already still) and the divider's pattern over eight periods. Each quantity is averaged over every ring period. The settling time is when the last period outside the band crosses into it, measured from the code change at the buffer inputs. The deck also gives the eight-period change of each of the first three groups of eight periods after the step, which is what the loop reads one reference cycle at a time.

Run it with `make dac_settle CORNER=C BAND=B CODE=N STEP=S`, and `make dac_settle_cases` for the cases below. The deck now takes the code active low through inv_1 cells, as the core does (dac_carry.md), and the table below was made with buf_2 cells.

## Results

The table gives one-LSB steps on the schematic (dac_settle deck, twin runs). Run folders are build/runs/line/settle_cases for the DAC with an 18-unit vbp mirror, build/runs/line/m16/settle_cases for the committed one with 16 units, and build/runs/line/settle/old_ss_hot_b7_c15_s1 for the old DAC, run in the same deck with its netlist swapped in and 100 ns long. Each twin run takes 130 to 190 s of CPU (315 s for the long one).

Eight-LSB steps settle faster, because the sum moves far more than the switching disturbs it. At ss_hot from code 15 to 23 the 10 % and 2 % times are 2.5 and 3.5 ns (eight-period step −158.7 ps), and at tt from code 69 to 77 they are 2.8 and 5.2 ns (−122.2 ps), both with the 18-unit mirror.

The one-LSB step from code 15 to 16 is the slowest case, because five bits change side at once and their switches still inject some charge into vsum. That glitch decays with the chain's time constant of about 1 ns and sets the 10 % time at ss_hot. It makes the first group of eight periods after the step about 1.7 times the settled step, in the step's own direction, where the old DAC gave 3.6 times and kept going for 40 ns. The ripple is the peak-to-peak voltage over the last 16 periods. The 2 % figures above 10 ns at code 0 come from vbn steps of well under 1 mV, where the per-period averages carry about 10 uV of noise.

| Corner | Band | Code | DAC | vbn 10 % (ns) | vbp 10 % (ns) | period 10 % (ns) | vbn 2 % (ns) | vbp 2 % (ns) | eight-period step (ps) | first two groups (ps) | ripple vbn, vbp (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_hot | 7 | 15 | old | 46.5 | 33.3 | 41.2 | 57.3 | 43.8 | −22.5 | −81.8, −55.9 | 3.2, 6.2 |
| ss_hot | 7 | 15 | new, vbp mirror 18 | 5.3 | 5.2 | 5.1 | 6.4 | 6.4 | −19.7 | −34.1, −19.6 | 8.2, 9.5 |
| ss_hot | 7 | 15 | new | 5.4 | 5.1 | 5.1 | 6.7 | 6.0 | −21.9 | −38.0, −22.0 | 7.9, 10.0 |
| tt | 4 | 69 | new, vbp mirror 18 | 2.6 | 2.6 | 2.4 | 5.0 | 4.4 | −16.0 | −13.8, −16.0 | 7.4, 8.6 |
| ss_hot | 7 | 0 | new, vbp mirror 18 | 2.3 | 2.3 | 2.3 | 6.7 | 3.4 | −28.5 | −24.5, −28.5 | 8.3, 9.5 |
| ss_cold | 7 | 0 | new, vbp mirror 18 | 1.5 | 2.3 | 2.0 | below noise | 9.4 | −38.0 | −37.0, −38.0 | 6.2, 7.7 |
| tt | 7 | 0 | new | 1.4 | 1.4 | 1.4 | 24.9 | 6.6 | −28.6 | −26.0, −28.7 | 8.6, 10.7 |
| ff_hot | 7 | 0 | new | 1.7 | 1.9 | 2.0 | 6.6 | 5.6 | −24.6 | −23.1, −24.9 | 12.1, 13.7 |
| ff_cold | 7 | 0 | new | 0.9 | 1.3 | 1.1 | 16.5 | 4.9 | −26.8 | −23.7, −26.9 | 9.7, 11.7 |

## Start-up and band table

The start-up after enable is faster than before, because the bias MIMs are small (see dac_startup.md, 60 to 110 ns over the five corners with the 18-unit vbp mirror, whose only difference is on vbp). The line bench still meets its three rows at every corner. The table gives `signoff sim signoff/tutvane.toml line --corner C` on the schematic with the committed DAC, against the logs of the same command before this change.

| Corner | band_low (MHz), before | band_low (MHz) | band_high (MHz), before | band_high (MHz) | band_overlap (%), before | band_overlap (%) | CPU (s) |
|---|---|---|---|---|---|---|---|
| tt | 366.6 | 354.9 | 1190.9 | 1177.8 | 43.7 | 45.2 | 145 |
| ss_hot | 263.0 | 259.1 | 906.1 | 899.5 | 34.1 | 32.7 | 152 |
| ss_cold | 250.8 | 232.6 | 936.7 | 917.6 | 38.1 | 43.8 | 93 |
| ff_cold | 499.2 | 477.8 | 1557.1 | 1538.1 | 52.9 | 55.2 | 194 |
| ff_hot | 463.4 | 463.7 | 1382.4 | 1376.3 | 52.9 | 50.6 | 164 |

The limits are band_low at most 600 MHz, band_high at least 800 MHz and band_overlap at least 15 %. The DAC now draws much more current, because the vbp diode runs at 16 times the sum and the vbn diode at four times. At ss_hot and code 64 the dac_bias deck gives 0.93 mA against 0.15 mA before (build/runs/line/settle/bias_m16_ss_hot), about 1.4 mW more. With the 18-unit mirror the dac_startup deck gave 0.99 to 1.78 mA at code 62 over the five corners, the most at ff_cold. The loop's power at 800 MHz stays well inside 11 mW, but the DAC no longer fits its 0.8 mW share of the budget.

## Closed loop at ss_hot

`python3 sim/loop.py --corner ss_hot --out build/runs/line/loop_ss_hot_m16` (schematic, 504 MOSFETs, 977 s of CPU with its block benches) locks in band 7 and holds lock through the 300 ps phase step, with lock_cycles = 20, settle_cycles = 1 and power_mw = 3.24. Before the change the same command kept no lock at the end (build/runs/loop/s1_ss_hot in the main worktree).

The error at a held code no longer drifts. The log's error in a cycle belongs to the code of the cycle before, and the table gives the runs of equal codes just before the phase step.

| Cycles | Code | Error (ps) |
|---|---|---|
| 77, 78 | 18 | 103.4, 110.8 |
| 79, 80 | 19 | 89.4, 85.6 |
| 81 to 84 | 20 | 57.8, 59.0, 58.8, 58.4 |

With the old DAC code 15 held over cycles 67 to 72 gave −13.6, 33.7, 65.1, 78.6, 81.7 and 82.1 ps.

dj_pp_ps is 92.3 ps, still above the 60 ps limit. The largest spreads (85 and 92 ps) come in cycles 76 and 77, just after lock is declared at code 18 with 75 to 110 ps of error, while the fine gear climbs to code 20 at one step every second cycle. After the phase step the code dithers between 20 and 22 and each cycle spreads 10 to 46 ps. The miss now lies in the lock hand-over and the fine gear's walk and not in the DAC, which is for the logic and the loop bench to take up. agree_pct (model against transistors) is 13.7.

## Attempt 1 at det_jitter and lock_transistors at ss_hot

What was tried is the DAC change above, with no change to the logic or the loop bench. Before it the closed loop at ss_hot held no lock at the end and gave no dj_pp_ps (build/runs/loop/s1_ss_hot in the main worktree). After it the loop holds lock with lock_cycles = 20, and dj_pp_ps is 92.3 ps against 60 ps (build/runs/line/loop_ss_hot_m16, schematic). The loop's own attempts at the other corners are in loop_corners.md.
