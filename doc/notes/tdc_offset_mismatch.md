# TDC centre offset mismatch by device group

The raw q4 threshold's mismatch sigma (24.7 ps at tt and 34.7 ps at ss_cold in
doc/notes/tdc_offset_bench.md) comes almost entirely from minimum NMOS switches that turn on during a
slow starved edge. These are XN1 of every tdc_cell before tap 5 and in the stop replica, and XK2 of the
clock inverter. In this kit a 0.42/0.15 nfet has a Vth sigma of 55 mV, more than twice that of a pfet
of the same size, because the NMOS mismatch term carries a geometry factor of about 4 at minimum size.
XP2, the control pairs, the reset devices and the cells after tap 5 hardly count.

## Method

The kit's mismatch is a per-instance Vth shift, sigma/sqrt(W*L*mult), and mult enters nothing else. We
ran a copy of blocks/tdc.spice in which every kit device has mult={N*(1+1e12*(1-g))}, with one
parameter g for each group, so a group with g=0 keeps its nominal device and loses its mismatch. The
draws are fixed per instance for the whole run and survive alterparam and reset, so one ngspice run a
seed measures the raw q4 threshold (code 8, bisection on the measured port skew to about 1.5 ps) with
every group on and then with each group alone. The front end, bias and tolerances are those of
benches/tdc_offset.sp, with the taps at 40.5 uA (tt) and 24.0 uA (ss_cold).

Reading back delvto of all 208 devices gives each device's own shift. For groups where one device kind
carries the whole shift we fitted a sensitivity in ps/mV over the seeds and scaled it by the kit's
sigma, which depends less on the luck of a few draws than the RMS does (XK2 drew +2.5 and -2.3 sigma in
seeds 2 and 4).

## Results

Schematic with wire estimates, seeds 1 to 5 at tt and 1 to 4 at ss_cold, run folders
build/runs/tdcmm/tt/seedN and build/runs/tdcmm/ss_cold/seedN. The nominal raw threshold is -0.3 ps at
tt and +52.4 ps at ss_cold. Sigmas are in ps.

| Group | Devices | tt, RMS | tt, fit | ss_cold, RMS | ss_cold, fit |
|---|---|---|---|---|---|
| every group | | 23.7 | | 34.1 | |
| start line switches | XN1 and XP2 of cells 1 to 4 | 8.1 | 11.0 (XN1, 0.10 ps/mV) | 14.7 | 19.0 (XN1, 0.17 ps/mV) |
| clock inverter | XK1, XK2, XK5, XCclk | 12.7 | 7.7 (XK2, 0.14 ps/mV) | 21.6 | 11.2 (XK2, 0.20 ps/mV) |
| centre flop input pair | XA1, XA3 of Xflop4 | 7.9 | | 8.4 | |
| stop replica | Xrep1 to Xrep3, XLp1, XLn1, XLp2, XLn2 | 5.8 | 5.4 (XN1 alone) | 12.0 | 6.4 (XN1 alone) |
| centre flop, other devices | mostly XB1 to XB3 | 4.1 | | 5.5 | |
| centre cell and trim | Xcell5, XT0 to XT3 | 3.4 | | 7.0 | |
| tap bias | the bench's diode pair, as the DAC's replica | 1.9 | | 6.1 | |
| clock buffer | XK3, XK4 | 1.3 | | 3.1 | |
| XP2 of cells 1 to 4 | | | 3.1 | | 1.2 |
| control pairs, reset devices, cells 6 to 8, other flops, bench cells | | 0.9 or less | | 1.4 or less | |

Within one seed the single-group shifts add up to the all-groups shift to within 3 to 12 ps, which is
the noise of thirteen searches, so the groups add in quadrature. XN1 alone carries the whole start line
group, and XK2 alone the whole clock inverter group.

## Sizes that halve the sigma

| Change | Vth sigma (mV) | Added gate load (fF) |
|---|---|---|
| XN1 of tdc_cell, W 0.42 to 0.84 (line and replica alike) | 55 to 24 | 0.65 on each driving node |
| XK2, W 0.42 to 0.84 | 55 to 24 | 0.65 on rep |
| XA3 and XA1 of the flops, W 0.42 to 0.84 | 55 to 24 and 23 to 16.5 | 1.3 on the tap |
| XB2 and XB3 of Xflop4, W 0.63 to 1.26 | 33 to 16 | 1 on clk, 1 on x |

The loads are estimates from the kit's oxide and overlap (8.3 fF/um² and 0.245 fF/um a side), and each
widened device adds about 0.3 um² of diffusion. With the same sensitivities these changes bring the
sigma to about 10 ps at tt and 16 ps at ss_cold, of which the tap bias (untouched) is then 6 ps at
ss_cold. The sensitivities follow the edge rate at each switch, so the added load and the extraction's
slower taps will raise them somewhat, and the faster switches move the tap and the trim centre, which
then have to be retrimmed.
