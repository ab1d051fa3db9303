# Held code moved by the returning reference

## Cause

After a loss in lock the logic resumes at lock entry with the integrator preloaded from the DAC code held through the loss. lor reaches clk_ref through two flops, so when the reference returns the sequencer runs three edges in the locked state before it reaches the lost state. The fine gear acted on the TDC codes of those edges, which belong to a ring that has run free, and moved the code by up to one step before the preload took it. In the testbench's loss-of-reference cases 16 of the 32 stops at each reference frequency failed the check that the integrator is preloaded from the held code (`make logic_smoke`).

## Fix

The logic keeps the DAC code of the last three edges, frozen in the lost state, and the preload takes the oldest, which is the code from before the reference came back. All 64 stops now resume from the held code.
