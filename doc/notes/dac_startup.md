# DAC bias slow to start after enable

## Cause

The unit reference node nref carries the gates of 247 sink units (floor and bits), about 1.8 pF, and was charged by a single pgate unit of about 0.5 uA. The beta multiplier starts within about 30 ns of en rising, but nref was still at 0.45 V of its 0.65 V final value 580 ns later, so vbn and vtn stayed near 0 V and vbp and vtp near vdd (dac_startup deck, tt, schematic, with the reference at one unit). The logic enables the bias 16 reference cycles before lock entry (160 ns at 100 MHz), so the line would have started the acquisition with no current.

## Fix

The reference branch is scaled up, with XMr1 at 30 pgate units and the nref diode XMr2 at 60 NMOS units. The ratio of two NMOS units per pgate unit is kept, so every sink carries the same current as before. The dac_bias deck at tt gives the same vbn, vbp, vtn, vtp and mirrored currents to within 0.001 % at every code, and the supply current rises by 14.9 uA. The block still has 40 MOSFET instance lines.

Larger references were tried and are slower, because the extra pgate units load the beta multiplier and its own settling then dominates (75 ns at 40 units, 86 ns at 60 units, tt).

## Results

The dac_startup deck drives code 62 and raises en at 20 ns through standard-cell buffers, with the line's starve gates and the TDC's control pairs as loads. Settling is the time after en rises until vbn, vbp, vtn and vtp stay within 1 % of their values at 600 ns (schematic).

| Corner | settle_ns | vbn (V) | vbp (V) | vtn (V) | vtp (V) |
|---|---|---|---|---|---|
| tt | 56.7 | 1.021 | 0.456 | 0.892 | 0.497 |
| ss_cold | 77.5 | 0.988 | 0.348 | 0.877 | 0.374 |
| ff_hot | 59.3 | 1.087 | 0.568 | 0.936 | 0.636 |

The beta multiplier itself (pgate within 1 %) settles in 48 ns at tt, 54 ns at ss_cold and 42 ns at ff_hot, starting from the off state. With en low the outputs sit at vbn = vtn = 0 V and vbp = vtp = vdd, as before.
