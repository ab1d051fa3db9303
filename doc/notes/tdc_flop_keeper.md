# TSPC flop left half-resolved near its threshold

In benches/tdc_transfer.sp at tt (25 ps steps), a flop whose tap arrived within a few picoseconds of the clock kept a wrong or mid-rail output for a nanosecond or more. The data input fell while the second stage was discharging, which left y floating part way down with nothing to finish the decision.

We added one weak NMOS (W=0.42, L=0.5) from y to the clocked foot of the second stage, with its gate on qb. Once qb starts to rise it pulls y the rest of the way down, and because it is footed by the clocked device it never fights the precharge. After the change the sweep shows no wrong counts, and only the conversion closest to the q4 threshold (2.5 ps away) is still short of the rails 1 ns after the stop. Its output crosses mid-rail 959 ps after the stop in the 5 ps sweep, so outputs within a few picoseconds of a threshold can take slightly longer than 1 ns.
