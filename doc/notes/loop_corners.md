# Closed loop away from the typical corner

## Attempt 1

The loop bench of the sign-off run (`sim/loop.py` through `signoff run signoff/tutvane.toml`, in a
clean clone as CI runs it, transistors, schematic with estimated wire loads) ran the same deck at
every corner. The band and preset come from the band bench and a short free-running run at that
corner. The trim register stays at its typical-corner value of 6, because the trim search is not built.

| Corner | Band, preset | start_error_ps | lock_cycles | dj_pp_ps | power_mw |
|---|---|---|---|---|---|
| tt | 5, 41 | 293.7 | 32 | 56.9 | 2.85 |
| ss_hot | 6, 45 | 309.3 | 0 | | |
| ss_cold | 7, 89 | −220.8 | 0 | | |
| ff_cold | 4, 51 | 319.9 | 52 | 83.2 | 3.25 |
| ff_hot | 3, 20 | 333.9 | 0 | | |

At ss_hot, acquisition reaches counts 4 and 5 near code 64. Then the count drops from 4 to 2 at an
unchanged code, and acquisition starts over. At ss_cold the loop locks at cycle 71, and the same drop
(4 to 2) follows a few cycles later, so the code drifts out of the 2 LSB band that lock_cycles
counts. A jump of two taps at a fixed code points at injection being lost for a cycle rather than at
the filter, but the node waveforms have not been looked at yet. At ss_cold the preset correction also
overshot (1089 ps measured at code 56 against the band bench's estimate, corrected to −221 ps), since
the correction assumes the band bench's slope.

At ff_hot the count steps from 4 to 6 and back without reading 5. With the typical-corner trim, the
fifth and sixth thresholds sit close together there, so a lock run that needs counts 4 and 5 never
forms. The trim search should remove this.

At ff_cold the loop holds lock for 52 cycles with dj_pp_ps = 83.2, while the last cycle's eight
periods spread by only 6.8 ps. Which locked cycles set the 83 ps has not been analysed.

Attempts 2 to 4 are in doc/notes/loop_bench_corners.md.

## Attempt 5: clock gate with its own input stage, reference-led close

cgate takes mux_out through an input stage of its own (doc/notes/cgate_ring_load.md), so opening
the gate no longer slows the ring, and refbuf keeps its multiplexer on the reference half until a
late reference has risen (doc/notes/refbuf_late_reference.md). The run used the blocks, logic and loop
bench of commit 35d85f6, which predates the slope-counted gains of attempt 4, with
benches/model_line.sp's cgate instance given the new bias_en port, tied to vdd.

`python3 sim/loop.py --corner ss_hot --out build/runs/loopckt/ss_hot`, transistors, schematic with
estimated wire loads. Band 7, preset 9, trim 9 (the block measurement's).

| Corner | Run folder | Lock at cycle | lock_cycles | dj_pp_ps | agree_pct | power_mw | MOSFETs | blocks_cpu_s | loop_cpu_s | cpu_s |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_hot | build/runs/loopckt/ss_hot | 70 | 20 | 60.80 | 9.5 | 2.218 | 495 | 216.5 | 806.8 | 1071.3 |

The step at the gate's opening is gone. Lock came at cycle 70 at code 20, and the error of the
following cycles fell from +18 to +4 ps at an unchanged code. dj_pp_ps still misses by 0.8 ps, now
through the fine gear's dither. Over cycles 70 to 89 the count changed from 5 to 4 between +40 and
+53 ps of error and back between +46 and +37 ps, so q4's threshold sat about 45 ps from the loop's
zero. The code then walked over 17 to 20, the error over +4 to +76 ps, and cycle 78 spread 60.5 ps.

The trim explains the offset. The loop bench takes its trim from the TDC bench alone (model.py's
search_trim, 9 here), while the trim search on the core's own calibration path (`make trim_search
CORNER=ss_hot`, band 7, code 23, run folder build/runs/loopckt/trim_search_ss_hot) ends at 12, with a
step of 11.5 ps. Three codes are about 35 ps. The cold start without the stored
start error is as before: only 13 ring edges fall in the four free cycles.

## Attempt 6: the same circuits with the core's searched trim

`python3 sim/loop.py --corner ss_hot --trim 12 --out build/runs/loopckt/ss_hot_trim12`, the same copy
of the branch as attempt 5, transistors, schematic with estimated wire loads. Band 7, preset 9,
trim 12, the code that the trim search on the core's calibration path ends at.

| Corner | Run folder | Lock at cycle | lock_cycles | dj_pp_ps | agree_pct | power_mw | MOSFETs | blocks_cpu_s | loop_cpu_s | cpu_s |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_hot | build/runs/loopckt/ss_hot_trim12 | 85 | 20 | 43.44 | 12.2 | 2.217 | 495 | 226.0 | 891.4 | 1117.4 |

With the trim on the loop's zero, the count now changes between −7 and +48 ps of error, and the
largest spread of a locked cycle is 35.4 ps (cycle 91). dj_pp_ps meets the specification's 60 ps at
ss_hot. The 300 ps step at cycle 94 is injected on its first edge (error −294.8 ps in cycle 95, −6.9
ps in cycle 96). The limit is met here only with the trim written by hand. The loop bench must take
its trim from the core's calibration path, as the logic's own search does, before sign-off shows it.
