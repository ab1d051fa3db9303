# TSPC flop left half-resolved near its threshold

In benches/tdc_transfer.sp at tt (25 ps steps), a flop whose tap arrived within a few picoseconds of the clock kept a wrong or mid-rail output for a nanosecond or more. The data input fell while the second stage was discharging, which left y floating part way down with nothing to finish the decision.

We added one weak NMOS (W=0.42, L=0.5) from y to the clocked foot of the second stage, with its gate on qb. Once qb starts to rise it pulls y the rest of the way down, and because it is footed by the clocked device it never fights the precharge. After the change the sweep shows no wrong counts, and only the conversion closest to the q4 threshold (2.5 ps away) is still short of the rails 1 ns after the stop. Its output crosses mid-rail 959 ps after the stop in the 5 ps sweep, so outputs within a few picoseconds of a threshold can take slightly longer than 1 ns.

## Stronger keeper

When the stop path was shortened for the narrower centre cell, a trial at tt had a conversion 2.5 ps from the q4 threshold leave y at 0.86 V and qb at 0.5 V for about 3 ns. At that qb the weak keeper is barely on. Because the keeper is footed by the clocked device it can never fight the precharge, so we made it W=0.84, L=0.15. In the same trial the shorter keeper alone brought the resolution down to 1.6 ns.

With the stronger keeper the conversion 2.5 ps from the q4 threshold crosses mid-rail 933 ps after the stop at tt (benches/tdc_transfer.sp, tt, `--param step=5p`, schematic). At ss_cold the same sweep gives 3.5 ns (benches/tdc_transfer.sp, ss_cold, `--param step=5p`, schematic), which is still inside the half reference period (5 ns at 100 MHz) before the logic captures the code, but with little to spare. Because the loop dithers across this threshold at lock, conversions this close to it are common.

## Keeper held the last reading

The keeper's gate was qb, which stage three holds while the clock is low. A flop that had last read
zero therefore started the next evaluation with its keeper already on, and the keeper pulled y down
whatever x did. Stage three normally wins that race, so on the nominal schematic the only sign was a
3 ps shift of the q4 threshold between a conversion after a zero and one after a one (benches/tdc_offset.sp
at tt with a clearing or a setting conversion first, reltol=1e-4). Over mismatch the keeper won: in
the TDC bench's sample 17 at tt, q4 needed its tap 116 ps earlier than nominal and read zero again at
+92 to +112 ps once it had read one near zero. Eight of the hundred runs gave no figure, because a
flop never turned within the search or folded back (build/runs/tdcbench/so_tdc, schematic).

The keeper's gate is now a minimum inverter on y (XE2, XE3). y is precharged high, so the keeper is
off at every clock edge and only turns on once y falls in the evaluation at hand, which is what it
is for. The flop grew from 12 to 14 devices. Sample 17 at tt now has its raw threshold at −33.7 ps
instead of +97.5 ps and trims to 7.0 ps, and the nominal q4 threshold at mid code moved from +10 ps
to −2 ps (benches/tdc_offset.sp, tt, schematic).
