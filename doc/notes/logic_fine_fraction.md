# Fine-gear bandwidth and the integrator's fraction

## Cause

When the lock run was cut from 16 codes to 8, the model's bandwidth at tt and 100 MHz fell from
5.31 to 4.25 MHz at 40 ps and from 3.53 to 2.94 MHz at 60 ps (`python3 sim/model.py --corner tt`,
run folders build/runs/cpu/base_model_tt and build/runs/cpu/model_tt). The locked code pattern was
the same in both (82, 83, 83, 82 with the same errors), so the difference sat below the DAC code.

At the end of a lock run the integrator took the run's mean in 7.4 fixed point, fraction included,
and the mean of 8 codes always has an even number of sixteenths. A fine step is ki_fine/16 of a
code, so in a run of steps the same way some steps leave the DAC code where it is, and the
fraction decides which. Under a large modulation the fine gear slews in long runs, so its tracking,
and with it the measured bandwidth, depends on the fraction that the lock leaves.

## Fix

On the edge that ends the lock run the integrator is loaded with the run's mean code, rounded, and
the fraction set to one half, as the preload already does. The first fine steps either way are then
equal.

## Results

The model's modulation case was run with dac_preset moved two codes either side of the lock code,
so that each lock takes another path (model, parameter files of the run folders named, gains from
the slope count as the bench sets them). The logic of each row differs from main only as stated.

| Corner, reference | Logic | bw at 40 ps (MHz) | bw at 60 ps (MHz) |
|---|---|---|---|
| tt, 100 MHz | main | 5.31 for all five | 3.52 to 3.53 |
| tt, 100 MHz | 8-code run, mean with its fraction | 4.25 to 5.27 | 2.90 to 3.57 |
| tt, 100 MHz | 8-code run, fraction one half | 5.27 to 5.33 | 3.50 to 3.56 |
| ff_hot, 75 MHz | main | 7.07 to 7.28 | 3.88 to 3.90 |
| ff_hot, 75 MHz | entry at three steps, 16-code run, mean with its fraction | 4.92 to 7.22 | 3.27 to 3.94 |
| ff_hot, 75 MHz | 8-code run, fraction one half | 4.57 to 7.19 | 3.34 to 3.97 |
| ff_hot, 75 MHz | 8-code run, mean plus 1/16 | 4.76 to 7.28 | 3.31 to 4.01 |

The tt runs used build/runs/cpu/model_tt/model_params.txt (band 4, trim 5, run folders
build/runs/cpu/exp/bw_tt and bw2_tt) and the ff_hot runs build/runs/cpu/modelA_ff_hot/model_params.txt
(band 0, trim 8, ki_fine 12, build/runs/cpu/exp/bw_ff_hot, bwc_ff_hot and bwb_ff_hot).

At tt the fraction set to one half takes out the spread. At ff_hot, where ki_fine is 12 and a step
is three quarters of a code, the spread stays with every hand-over that was tried, and the logic of
main with only the faster lock entry shows it too, so it belongs to the fine gear and not to the
lock run. With main the five presets happened to lock on the same path. Holding lock for 64 to 69
cycles before the modulation moved nothing with main (7.04 to 7.13 MHz at ff_hot, run folder
build/runs/cpu/exp/bwh_ff_hot), so it is the integrator's state after lock, not the phase of the
modulation, that sets the figure.

The bandwidth rows therefore carry this spread, about 4.6 to 7.3 MHz at 40 ps and 3.3 to 4.0 MHz at
60 ps at ff_hot and 75 MHz, and a change in the lock path can move a figure anywhere within it.
Every value stays inside the 2 to 10 MHz of the specification.
