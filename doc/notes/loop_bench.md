# Closed-loop bench

`sim/loop.py` runs the sign-off `loop` bench at one corner, and `make loop CORNER=tt REF_MHZ=75` runs it
by hand. It first takes the block measurements of sim/model.py at the corner (the line bench around
the target band, the line at the far supply and temperature, and the TDC bench), which give the band,
the DAC code for a start 300 ps slow, the trim that the logic's search reaches, and the model's
parameter file. The line bench has no TDC on the ring, so its code map is a few codes off the loop's own
ring. We therefore run the free ring once on the loop's core at the model's start code (1.5 reference
periods, the loop deck's solver settings) and move the code by the measured difference, at the model's
DAC step.

The loop deck (benches/loop.sp) then writes control = 0x08 (skip_cal), band, dac_preset, trim,
ki_acq and the band's scale register during the bias step, so the logic goes from bias straight to
lock entry. skip_cal also skips the logic's gain count, so we write ki_acq = 10 and the mantissa that
puts the acquisition gain nearest the model's 0.2, from the model's DAC step at the lock code and TDC
tap (mantissa 8 at tt, band 4). With the logic's presets (ki_acq 5, mantissa 7 for band 4) the gain at
tt is 0.09, and the count then creeps through 4 at 5 ps a cycle. The register port is left on the
status register afterwards, so the state column is valid from the cycle after the last write. The transient stops when
`locked` rises, runs on for 8 reference cycles, and moves the reference source's delay by 300 ps in a
low phase of both the old and the new waveform, so the source never jumps. It then runs 10 more
cycles. If lock never comes, the run ends after 144 cycles. The model runs the same step at the same
corner, and measure.py compares the two.

## What it prints

One line per reference cycle, for example

```
cycle 83 count 4 code 36 locked 1 state 7 error_ps 20.0 spread_ps 38.4 injected_ps 1219.8
```

| Field | Meaning |
|---|---|
| count | ones among the TDC taps q0 to q7, sampled on clk_ref's falling edge, as the logic captures them |
| code | DAC code at the same sample |
| locked | the logic's lock flag |
| state | the sequencer's state code from the status register, on which the register port is left after the writes, and `lor` when loss of reference is flagged |
| error_ps | eight-period error at this cycle's stop: the ring node's rising edge inside the select window minus the reference's rising edge at refbuf's `ref` node, positive when the ring is slow |
| spread_ps | spread of the cycle's eight output periods (locked cycles only) |
| injected_ps | the cycle's last output period, which ends on the injected edge |

A cycle's periods run from the output edge that follows one clk_ref rising edge to the one that
follows the next, so its injected period is about a ring period less the next cycle's error. The
first output edge after the reference edge is taken rather than the nearest, because clk_out lags
clk_ref by 0.4 ns at ff_hot and 0.6 ns at ss_hot, close to half a period. Then come the figures:

| Figure | Meaning |
|---|---|
| start_error_ps | eight-period error of the free ring over the four cycles before injection starts |
| step cycle N response_ps | error of the Nth cycle from the step less the settled level, the mean of the last half of the cycles compared |
| step_ps | the measured step of the reference at the multiplexer |
| settle_cycles | cycles from the step until the error stays within the range that it keeps over the second half of the cycles after the step, widened by 10 % of the step |
| agree_pct | largest difference between the response and the model's, as a share of the step |
| lock_cycles | cycles at the end with lock asserted and the code within 2 LSB of their median |
| dj_pp_ps | spread of every output period over those cycles, except the step's transient: the cycle whose injected period holds the step and those before the error has settled |
| power_mw | mean vdda power over the same cycles |
| mosfets, blocks_cpu_s, loop_cpu_s, model_cpu_s, cpu_s | deck size and ngspice CPU time of each part |

Both responses are taken less the mean of their last half, over the same cycles, because each
settles at its own static error, and on transistors the cycles just before the step still carry the
ring's shift when the clock gate opens.

## CPU time

The first loop's tt bench took 226 s for the band table, 390 s for a free-running preset run and 1638 s
for the loop, 2254 s in all, in a clean-clone CI run. On this machine, with five to eight other
simulations running, the same deck took 1364 s for the loop alone and the band table 128 s.

| Change | Run (tt, transistors) | Effect |
|---|---|---|
| KLU instead of Sparse 1.3 | 24-cycle copies of the deck, build/runs/loopbench/opt_sparse and opt_klu | 230 s to 187 s, −19 % |
| `.save` of the written vectors only | full first-loop deck, base_tt against save_tt | 1364 s to 1307 s, −4 % |
| run ends 18 cycles after lock | | 96 cycles before, 99 to 101 now, because the logic declares lock only once the fine gear has settled |
| tmax 50 ps | 20-cycle copies, stats against stats_t50 | no gain: 9461 accepted and 1532 rejected steps become 7348 and 2290, with as many Newton iterations |
| reltol 1e-4, tmax 50 ps | stats_r4t50 | 2.5 times the CPU |
| bypass=1 | stats_bypass | no gain |

About three quarters of the transient's time is device evaluation (ngspice's rusage on the 20-cycle
copy: 64 s of load against 9 s of factoring in 87 s), at 3.7 Newton iterations a time point, so the
cost follows the number of cycles.

| Run | blocks_cpu_s | loop_cpu_s | cpu_s |
|---|---|---|---|
| tt, 100 MHz (build/runs/loopbench/tt2) | 261.9 | 1165.3 | 1427.3 |
| tt, 75 MHz (build/runs/loopbench/tt_75) | 261.6 | 1144.9 | 1472.8 |
