# Locked phase offset and deterministic jitter at tt

## Attempt 1: trim at mid code

With every block on transistors (`python3 sim/loop.py --corner tt --cycles 90`, run folder
build/runs/lead/loop_auto, band 5, preset 51 from the band bench, trim register at 8) the loop locked
at cycle 39 and held lock for 48 cycles, but dj_pp_ps was 100.7 and the last cycle's eight periods
spread by 45.8 ps. The eighth period, the one that ends on the injected edge, was 1287.8 ps against
1242 to 1248 ps for the others.

A run with the internal nodes written out (deck benches/loop.sp with dac_preset 55 and 60 cycles,
build/runs/lead/dbg, tt, transistors) shows why. Against the reference input, the buffered reference
inside refbuf crosses at +120 ps and tdc_stop at +270 ps. The ring's own edge dithers between +80 and
+123 ps with the one-LSB limit cycle of the bang-bang gear, and tdc_start follows it by 155 ps. The
centre flop flips with the ring at about +110 ps, so the TDC and refbuf together are balanced within
a few ps. The multiplexer, however, passes the reference 124 ps after its internal node and the ring
118 ps after its own edge. At the TDC's balance point the ring's own edge therefore leaves the
multiplexer about 16 ps ahead of the injected one, and the dither adds ±20 ps on top. Every injected
period was stretched by 3 to 46 ps.

The early part of the locked window adds more. Lock was declared while the code was still walking
from 52 to 55, and those cycles had stretches of 60 to 80 ps.

## Attempt 2: typical-corner trim

The trim register's preset moves from 8 to 6 (about 14 ps), so the centre flop's threshold sits where
the two edges leave the multiplexer together. The trim search, which will set this at every corner,
is not built yet. It will calibrate with both TDC inputs on one reference edge, so it has to add this
multiplexer offset, or the reference and ring paths through the multiplexer have to be matched in
refbuf.

With trim 6 (build/runs/lead/loop_trim6, tt, transistors) the last cycle's spread fell to 11.9 ps and
the steady dither to 26 ps, but dj_pp_ps over the locked window was still 93.5, because lock was
declared while the code was still on its way to the locked value.

## Attempt 3: lock hand-over

Three things moved the start of lock closer to its steady state:

- The settle step was one cycle short, so the first filter update used the code of the restart edge
  itself (count 8, with the start still held from the restart) and stepped the wrong way.
- Lock needed only one crossing of the centre flop, so it was declared while acquisition was still
  creeping through count 4. The lock run now starts at the first crossing and needs three.
- The fine gear started from wherever the integrator was, and at 1/4 LSB a cycle it took about ten
  cycles to reach the dither point. The integrator is now loaded with the mean DAC code of the 16-code
  lock run.

Opening the clock gate at lock also slowed the ring by about 7 ps a period, which the fine gear then
had to follow. cgate's NAND took its clock straight from mux_out, and its input load changed when the
gate opened. It now takes a buffered copy (see blocks/cgate.spice).

With all of these (build/runs/lead/loop_r2, tt, transistors, band 5, preset 41, free-running error
293.7 ps slow) the loop locks at cycle 64 and holds lock for the remaining 26 cycles, with
dj_pp_ps = 56.9 and a last-cycle spread of 7.7 ps. That meets the 60 ps limit at tt but not the 40 ps
stretch. What is left is the bang-bang dither of one DAC step (about 22 ps of eight-period error) and
the approach in the first locked cycles.
