# Gains set from the kept band's own slope

## Cause

Both gears scale with the DAC step δ, the change of the eight-period error for one code. The first
logic used fixed presets for them. In the model on the block benches of every corner (`python3
sim/model.py --corner C`, before the line's weighted band capacitors), δ at the lock code ran from
10 to 52 ps, because the code map is concave and the lock code can fall anywhere in a band. The
acquisition gain came out between 0.09 and 0.85 a cycle against 0.13 to 0.29, and at ff_cold and
75 MHz its limit cycle kept a lock run from forming after a loss of reference. The bang-bang
bandwidth followed ki_fine·δ and fell to 1.2 MHz at ss_cold and 100 MHz, where the search kept
band 6 with its lock code at 103.5 on the flat top of the band.

## Fix

The band search now ends with two more counts of the kept band, 32 codes either side of its lock
code and 128 cycles each. Their difference Δc is about 8192 times the relative slope of the band a
code, which is δ/T_ref and so the same quantity at 75 and 100 MHz. From it the search sets

| Register | Value written | Preset |
|---|---|---|
| ki_fine | 212/Δc, rounded, 1 to 15 | 15 |
| the kept band's mantissa | 58·1.14^band/Δc, rounded, 1 to 15 | 5, 6, 6, 7, 8, 9, 11, 12 |
| dac_preset | the code where the two counts reach 128 on their chord | |

The presets are what the rule gives at tt (Δc of about 12), so that a start with skip_cal runs
with the typical corner's gains. The mantissa rises by 1.14 a band because the TDC tap is
biased from the lock current, which at a given frequency is proportional to the band's
capacitance. In the model data the ratio of T_ref to the tap times 1.14^band stayed within 6 % of
180 over every corner and both references, so with the slope taken out the acquisition gain sits
near 0.2 with ki_acq at 10. With skip_cal, setting control bit 7 (gain_count) counts the preset
band the same way before lock entry and leaves band, dac_preset and trim as written.

The choice between the two candidates also changed. A band whose lock code lies above 96 on its
chord, 6·(64 − c16) > 5·(c112 − c16), is kept only when the other candidate is as high. The
comparisons are registered and act a cycle after the last count, to keep them off the critical
path.

A fine step above half a code can leave the code dithering over three values, because the DAC
changes 300 ps into the cycle that the next decision judges. In the model at ff_hot and 75 MHz
(band 0 preset, +gain_count=0 with ki_fine written) the fine gear with ki_fine 10 to 15 never
settled on two codes and lock was never declared, while 9 and below locked. The rule only makes
such steps where a code is small (13 to 17 ps where it set ki_fine 15), so the fine gear now counts
as settled on three adjacent codes when ki_fine is above 8.

## Result

Acquisition gain at the locked code after a cold start, from the model testbench's `gains` line
(`build/model/obj_dir/tutvane_model +params=build/runs/logic/model/C/model_params.txt +case=cold
+ref_mhz=F`, block parameters from `python3 sim/model.py --corner C` with the line's weighted band
capacitors):

| Corner | 75 MHz | 100 MHz |
|---|---|---|
| tt | 0.205 | 0.208 |
| ss_hot | 0.193 | 0.214 |
| ss_cold | 0.178 | 0.175 |
| ff_cold | 0.209 | 0.230 |
| ff_hot | 0.185 | 0.257 |

On the parameters from before the weighted capacitors the same cases gave 0.186 to 0.237. The
bandwidths and the rest of the model's figures are in doc/notes/model_loop_gain.md.
