# TDC layout failed Magic's rules that the KLayout deck passed

The first drawing of the TDC (layout/tdc.py) was clean in the kit's KLayout deck but not in Magic's full
rules (`signoff run signoff/tutvane_tdc.toml --only drc`):

| Rule | Count | Where |
|---|---|---|
| licon.9 + psdm.5a, poly contact to p diffusion under 0.235 um | 262 | every pmos gate contact |
| diff/tap.10, n-well overlap of n-tap under 0.18 um | 16 | both ends of the vdd rail |

## Cause

Magic checks the p+ implant through its diffusion. A gate contact must stay 0.11 um outside psdm, and psdm
must enclose the p diffusion by 0.125 um, so the contact has to sit 0.235 um from the diffusion. We had put the
gate contacts 0.20 um from the diffusion edge with psdm running over them. The KLayout deck reads psdm as
drawn and found nothing.

The rails ran their taps to the block's edge, where the well ends too, so the n-tap had no well around it at
either end.

## Fix

Every gate contact now sits 0.245 um from its diffusion, and the psdm of each row stops 0.125 um outside the
pmos diffusion, so the pmos gate contacts lie in nsdm like the nmos ones. The rail taps stop 0.2 um short of
the block's edges. Both decks then report no error.
