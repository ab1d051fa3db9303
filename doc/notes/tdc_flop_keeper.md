# TSPC flop left half-resolved near its threshold

In benches/tdc_transfer.sp at tt (25 ps steps), a flop whose tap arrived within a few picoseconds of the clock kept a wrong or mid-rail output for a nanosecond or more. The data input fell while the second stage was discharging, which left y floating part way down with nothing to finish the decision.

We added one weak NMOS (W=0.42, L=0.5) from y to the clocked foot of the second stage, with its gate on qb. Once qb starts to rise it pulls y the rest of the way down, and because it is footed by the clocked device it never fights the precharge. After the change the sweep shows no wrong counts, and only the conversion closest to the q4 threshold (2.5 ps away) is still short of the rails 1 ns after the stop. Its output crosses mid-rail 959 ps after the stop in the 5 ps sweep, so outputs within a few picoseconds of a threshold can take slightly longer than 1 ns.

## Stronger keeper

When the stop path was shortened for the narrower centre cell, a trial at tt had a conversion 2.5 ps from the q4 threshold leave y at 0.86 V and qb at 0.5 V for about 3 ns. At that qb the weak keeper is barely on. Because the keeper is footed by the clocked device it can never fight the precharge, so we made it W=0.84, L=0.15. In the same trial the shorter keeper alone brought the resolution down to 1.6 ns.

With the stronger keeper the conversion 2.5 ps from the q4 threshold crosses mid-rail 933 ps after the stop at tt (benches/tdc_transfer.sp, tt, `--param step=5p`, schematic). At ss_cold the same sweep gives 3.5 ns (benches/tdc_transfer.sp, ss_cold, `--param step=5p`, schematic), which is still inside the half reference period (5 ns at 100 MHz) before the logic captures the code, but with little to spare. Because the loop dithers across this threshold at lock, conversions this close to it are common.
