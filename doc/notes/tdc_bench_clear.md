# The early stop met a stop path still resetting from the clear

On the retrimmed extraction the linearity bench at ss_cold put q0's threshold only 11 ps before q1's
(-498.5 and -489.2 ps, DNL -0.93 LSB at code 1), while tt was regular. Every conversion of the TDC benches
starts with a clearing stop (0.3 to 0.88 ns) and then the start and the measured stop. A probe of the
conversion at -560 ps (extracted, ss_cold, 24 uA, build/runs/integ2/probe/p2) shows why: each replica cell
takes about 0.3 ns to reset at ss_cold, so the flops' clock fell only at 2.6 ns, 1.7 ns after the clearing
stop fell. The measured stop had already entered the path at 2.2 ns, and the clock rose again at 2.82 ns.
In those 0.2 ns of low clock, q0's precharged node reached only 0.8 V and its first stage had not followed
tap 1, so q0 read zero with tap 1 49 ps ahead of the clock.

The benches now start the conversion at 4 ns instead of 2.5 ns, so the clock has been low for more than a
nanosecond even at the earliest stop. The same bench then gives thresholds 141 to 153 ps apart from q0 to q3
at ss_cold (DNL -0.15 LSB at code 1, build/runs/integ2/tdclin2_ss_cold), and the extra quiet time costs
almost nothing.

In the loop the start and stop are cleared by the reference's falling edge, half a reference period before
the next conversion, so the 1.7 ns reset of the stop path and about 2.4 ns for the eight-cell start line (eight resets of 0.3 ns, estimated from the replica) fit
with about 2.5 ns to spare at 100 MHz. The reset devices (XP1, XN2) are the minimum size and carry the
wider switches of the retrimmed cells, which is why the reset is now slower than the starved edge.
