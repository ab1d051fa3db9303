# Line reach collapsing at ss_hot

## Cause

With the first bias, band 6 at ss_hot (1.71 V, 125 °C) spanned only 704 to 817 MHz over the DAC codes, about ±7 % of its centre, while band 5 at tt spanned ±14 %. Bands 5, 6 and 7 then missed each other (line bench, ss_hot, schematic).

The starve devices are never in saturation. While a stage output falls, the drain of its NMOS starve device sits at 0.17 to 0.28 V, well below an overdrive of about 0.5 V, so the starve device works as a gate-controlled resistor in series with the driver. The table gives that drain voltage at the 50 % crossing of a2, taken from the ring_speed deck at the band and code shown, with the first DAC.

| Corner | Band | Code | f (MHz) | a2n at the crossing (V) | vbn (V) |
|---|---|---|---|---|---|
| tt | 5 | 0 | 668 | 0.28 | 0.96 |
| tt | 5 | 127 | 902 | 0.19 | 1.08 |
| ss_hot | 6 | 0 | 720 | 0.21 | 0.99 |
| ss_hot | 6 | 127 | 838 | 0.17 | 1.13 |

The beta multiplier holds the gm of its devices constant, so its current rises as mobility falls. At code 127 the line's NMOS starve mirror carried 822 uA at ss_hot against 793 uA at tt and 577 uA at ss_cold (dac_bias deck, mirror at 0.9 V). The conductance of a starve device in triode therefore hardly moved with temperature, while the drivers weaken with mobility and supply. At ss_hot the unstarved part of the period grew and the starved part shrank. The same ring with vbn and vbp tied to the rails (a diagnostic run with the DAC replaced by fixed voltages) runs band 6 at 935 MHz at ss_hot, so code 127 was already at 90 % of the unstarved speed and code 0 at 77 %. At tt, band 5 unstarved runs at 1088 MHz, and codes 0 and 127 sit at 61 % and 83 % of it.

Headroom in the DAC was a smaller effect. At ss_hot and code 127, vbp fell to 0.32 V, and the upper half of the codes added 20 % less current than the lower half (191 against 153 uA for 64 codes).

A diagnostic run with the DAC's reference branch cut to 0.6 of its current (XMr1 at 18 units) gave band 6 at ss_hot a span of 581 to 763 MHz, or ±13.6 %. The reach comes back as soon as the current is lower when hot.

## Fix

About three quarters of the beta multiplier's resistance is now an NMOS in triode with its gate on vdd (XMbt, 0.65/1 um), in series with 1.6 um of res_high_po. At tt the two drop 65 and 24 mV. Its resistance rises with temperature and falls with supply and process much as the drivers' does, so the bias current now follows the drivers instead of opposing them. The DAC has 41 MOSFETs, one more than before, and its ports are unchanged. The table gives the NMOS starve mirror current at codes 0 and 127 (dac_bias deck, schematic).

| Corner | Before, code 0 (uA) | Before, code 127 (uA) | After, code 0 (uA) | After, code 127 (uA) | vbp at code 127, after (V) |
|---|---|---|---|---|---|
| tt | 437 | 793 | 473 | 852 | 0.35 |
| ss_hot | 478 | 822 | 369 | 660 | 0.42 |
| ss_cold | 318 | 577 | 412 | 734 | 0.22 |
| ff_cold | 396 | 748 | 570 | 1048 | 0.34 |
| ff_hot | 605 | 1069 | 495 | 899 | 0.54 |

The upper 63 codes now add 0.87 to 0.88 of the current of the lower 64 at every corner, against 0.80 at ss_hot before. At ss_cold vbp sits 0.07 V lower than before, which leaves the sinks' tails at about 0.2 V. The sinks carry about 0.2 uA a unit there, near weak inversion, so they stay in saturation.

With the same band capacitors as before, the line bench gave a reach of ±8.9 % for band 7 and ±10.8 % for band 6 at ss_hot, and the overlap there rose from −11.5 % to 16.7 %. The band table that followed from it is described in line_band_spacing.md. The TDC's replica bias moves with the same current, and the tap stays inside 70 to 180 ps (see ring_top_speed.md).
