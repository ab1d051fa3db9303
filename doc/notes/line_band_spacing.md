# Band capacitors and band spacing

## Cause

The first line had three binary-weighted capacitors (10, 21 and 44 fF) on all eight stage nodes. A band's period is then the fixed period plus the sum of the capacitors that are in, so each capacitor adds the same delay in every band that uses it. Bit 0 therefore moved band 7 by 16 % but band 1 by only 9 %, because band 1 already runs at less than half the speed of band 7. At ss_hot the centres stepped by 1.09 at the bottom and by 1.16 to 1.19 in bands 4 to 7, where the DAC reach is smallest (line bench, ss_hot, schematic, first line and DAC).

A fit of period against capacitance to the band tables of the five corners showed that three weighted capacitors alone cannot bring the largest step below about 1.18 while band 0 at code 0 stays under 540 MHz at ff_cold. The slow bands need more capacitance than a sum of the three can give them.

## Fix

The capacitors moved to the nodes of stages 1 to 3, so the ring output (stage 4) keeps its edges sharp in every band. Two capacitors behind a second switch add delay to the slow bands only. Each hangs from the bottom plate of a band2 capacitor through a PMOS gated by another band bit, so it is in only when both bits are low. This needs no decoder, and the line has 76 MOSFETs where it had 78.

| Capacitor | Per node | Nodes | In for bands | Switch |
|---|---|---|---|---|
| band0 | 11.5 fF | a1 to b3 | 0, 2, 4, 6 | 0.8 um PMOS, gate band0 |
| band1 | 24 fF | a1 to b3 | 0, 1, 4, 5 | 1.6 um PMOS, gate band1 |
| band2 | 52 fF | a1 to b3 | 0 to 3 | 3.5 um on stage 1, 6.0 um on stage 2, 5.2 um on stage 3, gate band2 |
| band1 and band2 | 38 fF | a2, b2 | 0, 1 | 2.5 um PMOS, gate band1, into the band2 switch |
| band0 and band2 | 26 fF | a3, b3 | 0, 2 | 1.7 um PMOS, gate band0, into the band2 switch |

With no capacitor on stage 4, band 0 at code 0 at tt has ring rise and fall times (20 to 80 %) of 153 and 120 ps, against 450 and 319 ps before (line_slowest deck, tt, schematic).

The switches take about 1 um per 15 fF instead of 1 um per 10 fF. Their RC stays near 30 ps, well under a stage delay, and their drain junctions load the floating plates less in band 7, which sets the top speed.

The centre of each band is the mean of its frequencies at codes 0 and 127. The table gives the ratio of each band's centre to the one below (line bench, schematic with wire loads, DAC of line_reach_at_ss_hot.md).

| Corner | 1/0 | 2/1 | 3/2 | 4/3 | 5/4 | 6/5 | 7/6 |
|---|---|---|---|---|---|---|---|
| tt | 1.118 | 1.137 | 1.137 | 1.181 | 1.135 | 1.133 | 1.121 |
| ss_hot | 1.131 | 1.142 | 1.152 | 1.190 | 1.150 | 1.154 | 1.138 |
| ss_cold | 1.138 | 1.147 | 1.159 | 1.212 | 1.157 | 1.162 | 1.139 |
| ff_cold | 1.110 | 1.127 | 1.122 | 1.173 | 1.118 | 1.113 | 1.105 |
| ff_hot | 1.110 | 1.118 | 1.125 | 1.155 | 1.117 | 1.117 | 1.111 |

Every step but one lies between 1.10 and 1.16. The step from band 3 to band 4, where the band2 capacitor alone takes the place of the band0 and band1 capacitors, stays at 1.16 to 1.21. Shrinking it moves the excess to the steps next to it or raises band 0 above 540 MHz at ff_cold. Its overlap is 37 % or more at every corner, so we left it there.
