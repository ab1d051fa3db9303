# Band hop step on a concave code map

## Cause

The first band hop moved the code by the distance between the two band-search candidates at the target count of 64. Near the rails, where a hop happens, the code map is flatter or steeper than at the target, so the same frequency step needs a different number of codes. The testbench's plant has a divided frequency proportional to 1 + 0.14x − 0.02x² in each band, with bands 1.14 apart, and its hop case prints the exact steps (`make logic_smoke`, case band hop):

| Step on the plant | Codes |
|---|---|
| distance between the bands at the target | 52.5 |
| hop up from code 123 | 69.9 |
| hop down from code 4 | 46.8 |
| hop_codes from the chords at the top rail (hop up) | 62 |
| 7/8 of hop_codes (hop down) | 54 |

The distance at the target misses the hop up by 17 codes, about 370 ps of eight-period error at 22 ps a code, which is beyond the select window. Even the chords through the two counted codes miss by 8 codes, about 175 ps. The fine gear moves a quarter of a code per cycle and would need about 30 cycles to follow, with the output open.

## Fix

The hop step is now taken from the chords at the top rail, and a hop down uses 7/8 of it, because the bands are about 1.14 apart. After a hop the acquisition gear re-centres the code until the count is back at 4 or 5 and then hands back to the fine gear, with the gate left open. In the same case the code landed 175 ps off after the hop and was back at count 5 four cycles later, with the output open throughout.
