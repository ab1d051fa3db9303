# Loss of reference declared with the reference present

## Cause

The first loss-of-reference detector kept a single flop that every clk_ref edge toggled, and clk_div sampled it. A change between two samples meant a reference edge. Two edges in one divided period toggle the flop back, so they read as none. That happens whenever the ring runs slower than the reference, which is the normal case in the bias step and the band search. In the testbench's cold start at 100 MHz the ring ran at 0.985 of the reference in the bias step, two empty samples in a row came within a few cycles, and lor sent the sequencer to the lost state. The bias step then took 34 cycles instead of 16, and the check for a false loss of reference failed (`make logic_smoke`, first run of the new testbench).

## Fix

Every clk_ref edge now advances a 3-bit Gray count, and one rank of clk_div flops samples it. A sample that differs from the one before means at least one edge, and up to seven edges in one divided period are told apart from none. The slowest divided clock, band 0 at code 0 at ss_cold (about 197 MHz for the ring, 25 MHz divided), sees four edges of a 100 MHz reference. Only one Gray bit changes per edge, so a sample caught in a change is still the old or the new count. The same testbench now runs every cold start, the 32 stops of each loss-of-reference case and a free-running ring at 2.4 times the reference without a false loss.
