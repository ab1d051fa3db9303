# DAC bias slow to start after enable

## Cause

The unit reference node nref carries the gates of 247 sink units (floor and bits), about 1.8 pF, and was charged by a single pgate unit of about 0.5 uA. The beta multiplier starts within about 30 ns of en rising, but nref was still at 0.45 V of its 0.65 V final value 580 ns later, so vbn and vtn stayed near 0 V and vbp and vtp near vdd (dac_startup deck, tt, schematic, with the reference at one unit). The logic enables the bias 16 reference cycles before lock entry (160 ns at 100 MHz), so the line would have started the acquisition with no current.

## Fix

The reference branch is scaled up, with XMr1 at 30 pgate units and the nref diode XMr2 at 60 NMOS units. The ratio of two NMOS units per pgate unit is kept, so every sink carries the same current as before. The dac_bias deck at tt gives the same vbn, vbp, vtn, vtp and mirrored currents to within 0.001 % at every code, and the supply current rises by 14.9 uA. The block kept its 40 MOSFET instance lines.

Larger references were tried and are slower, because the extra pgate units load the beta multiplier and its own settling then dominates (75 ns at 40 units, 86 ns at 60 units, tt).

## Results

The dac_startup deck drives code 62 and raises en at 20 ns through standard-cell buffers, with the line's starve gates and the TDC's control pairs as loads. Settling is the time after en rises until vbn, vbp, vtn and vtp stay within 1 % of their values at 600 ns (schematic). The figures are for the DAC with the triode NMOS in its reference resistor (see line_reach_at_ss_hot.md).

| Corner | settle_ns | Multiplier (ns) | vbn (V) | vbp (V) | vtn (V) | vtp (V) |
|---|---|---|---|---|---|---|
| tt | 93.4 | 45.9 | 1.038 | 0.433 | 0.903 | 0.483 |
| ss_cold | 119.0 | 49.8 | 1.029 | 0.288 | 0.905 | 0.338 |
| ff_hot | 77.4 | 43.7 | 1.031 | 0.644 | 0.896 | 0.682 |

The multiplier column is the time until pgate stays within 1 %. After it, nref charges the sink gates, the sinks pull vbp down across its 0.8 pF, and XMmp then charges vbn across its own, so the two bias capacitors take most of the time. The DAC as it stood before the resistor change gives 97.4 ns at tt in the same deck, so the change did not slow it. Every case stays inside the 160 ns of the bias step at a 100 MHz reference. With en low the outputs sit at vbn = vtn = 0 V and vbp = vtp = vdd, as before.

## After the settling fix

The DAC of dac_settling.md has a reference of 60 pgate units and 0.2 pF bias MIMs. The larger reference slows the multiplier, but the small MIMs charge much sooner, so the whole start-up is faster. The table gives the same dac_startup deck at the five corners (`make dac_startup CORNER=C`, run folders build/runs/line/dac_startup_C, schematic, about 8 s of CPU each).

| Corner | settle_ns | Multiplier (ns) | vbn (V) | vbp (V) | vtn (V) | vtp (V) |
|---|---|---|---|---|---|---|
| tt | 80.3 | 60.7 | 1.038 | 0.426 | 0.903 | 0.483 |
| ss_hot | 110.1 | 85.7 | 1.004 | 0.487 | 0.863 | 0.559 |
| ss_cold | 86.4 | 66.2 | 1.029 | 0.296 | 0.905 | 0.338 |
| ff_cold | 59.8 | 44.3 | 1.055 | 0.424 | 0.929 | 0.464 |
| ff_hot | 77.4 | 57.7 | 1.031 | 0.614 | 0.896 | 0.682 |

Every corner stays inside the 160 ns of the bias step at a 100 MHz reference.
