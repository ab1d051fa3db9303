# Second band hop lands off target

## Cause

The ramp case at ff_hot (`python3 sim/model.py --corner ff_hot`, run folder build/runs/model/ff_hot,
model) locks in band 2 at 1.89 V and 125 °C and ramps to 1.71 V and −40 °C over 20 us. At a fixed
band and code the ring slows by about 27 % on the way (the far end's bench gives 0.72 to 0.73 of
the corner's frequency at code 64), so the code reaches the top rail twice. The first hop, band 2 to 3
at code 123, moves the code to 65 and lands within 1 ps. The second, band 3 to 4, moves it by the
same 58 codes, and the ring comes out 1465 ps fast over eight periods. The TDC saturates, the
acquisition gear can't follow, and lock is lost at 0.47 of the ramp.

The hop step comes from the chords of the two bands that the band search counted (here 2 and 3),
and every later hop reuses it. Band 4 was never counted, and its curve is not the same distance
from band 3 at the rail. In the model band 4 is measured at code 64 only and takes band 2's shape
and band 3's far-end ratio, so the size of the miss is approximate, but the reused step is not.

## Status

Not fixed; the fix is in the logic. Counting the new neighbour before a second hop, or allowing a
hop only between the counted pair and searching again otherwise, would avoid it. The ramp at tt
needs no hop and the one at ss_cold needs one, and both hold lock.
