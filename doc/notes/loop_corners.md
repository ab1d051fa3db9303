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
