# Tutvane MDLL datasheet

Tutvane is a clock multiplier for SKY130 that makes an output at eight times its reference: 800 MHz
from 100 MHz, and 600 to 800 MHz from 75 to 100 MHz. It is a multiplying delay-locked loop. A
four-stage current-starved ring is closed through a multiplexer that replaces every eighth rising
edge with the clean reference edge, so the ring's phase error is cleared once a reference period and
never accumulates. A flash TDC measures the eight-period error at the multiplexer, and a
proportional-integral filter in the logic sets the ring's starving current through a 7-bit DAC. Eight
switched-MIM bands give the coarse range, chosen by a band search at start-up. The IP is the analog
core (`blocks/tutvane_core.spice`, hand-written SPICE with one drawn block, the TDC) and the logic
(`rtl/tutvane_logic.sv`, synthesisable SystemVerilog on sky130_fd_sc_hd).

## Ports

| Port | Direction | Function |
|---|---|---|
| ref_in | input | reference clock, 75 to 100 MHz, full-swing CMOS levels (the benches drive it through 50 Ω with 100 ps edges) |
| clk_out | output | output clock at 8 × ref_in into up to 250 fF, held low until lock and after a loss of reference |
| clk_ref | output | ref_in buffered in the core, which clocks the logic and the register port |
| rst_n | input | asynchronous reset of the logic, active low, released through two flops on clk_ref |
| addr[3:0] | input | register address |
| wdata[7:0] | input | write data |
| we | input | write enable, sampled with addr and wdata on the rising edge of clk_ref |
| rdata[7:0] | output | read data, combinational from addr |
| locked | output | high in lock, including a band hop, from a flop on clk_ref |
| vdda | supply | 1.8 V for the analog blocks (reference buffer, line, DAC, TDC, divider, clock gate) |
| vddd | supply | 1.8 V for the logic and the core's input inverters |
| vss | ground | common ground |

The two halves are joined inside the IP by the logic's controls, which enter the core active low
through one inverter each (dac[6:0], band[2:0], trim[3:0], bias_en, inj_en, cal, div_rst_n, gate_en),
and by the core's outputs to the logic (q[8:0] from the TDC, clk_ref and clk_div).

## Registers

Writes are taken on the rising edge of clk_ref while `we` is high, and unused bits read 0. The
searches and the band hop write band, dac_preset, trim, ki_fine, the scale of the kept band and
hop_codes themselves, and such a write wins over a bus write in the same cycle.

| Address | Name | Access | Bits | Reset | Function |
|---|---|---|---|---|---|
| 0 | control | rw | [0] hold, [1] restart, [2] gate_off, [3] skip_cal, [4] skip_entry, [6:5] count_select, [7] gain_count | 0x00 | hold freezes the DAC code. restart (reads 0) returns to the bias step and clears cal_fail. gate_off keeps clk_out low. skip_cal takes band, dac_preset and trim as written and skips both searches. skip_entry makes lock entry a single restart. gain_count with skip_cal counts the written band's slope and sets the gains from it. |
| 1 | band | rw | [2:0] band, [6:4] other candidate (ro) | 3 | line band |
| 2 | dac_preset | rw | [6:0] | 64 | DAC code in the bias and trim steps, and the filter's preload at lock entry |
| 3 | trim | rw | [3:0] | 6 | TDC centre-cell trim |
| 4 | ki_acq | rw | [3:0] | 10 | acquisition integral gain |
| 5 | ki_fine | rw | [3:0] | 15 | fine integral gain, set by the band search |
| 6 | kp | rw | [3:0] acquisition, [7:4] fine | 0, 0 | proportional gains |
| 7 | status | ro | [3:0] state, [4] locked, [5] cal_fail, [6] lor, [7] q[8] | | sequencer state and flags |
| 8 | dac | ro | [6:0] | | DAC code |
| 9 | tdc | ro | [7:0] | | last TDC word q[7:0] |
| 10 to 13 | scale_01 to scale_67 | rw | [3:0] even band, [7:4] odd band | 5, 6, 6, 7, 8, 9, 11, 12 | acquisition gain mantissa of each band, 8 is unity |
| 14 | hop_codes | rw | [6:0] | 64 | code step of a band hop up (7/8 of it down) |
| 15 | count | ro | [7:0] | | band-search count chosen by count_select |

The status state codes are 0 off, 1 bias, 2 band search, 3 trim search, 4 lock entry, 5 acquire,
6 fine, 7 locked, 8 lost, 9 fail and 10 hop. rtl/README.md describes every register in full.

## Operating conditions

| Parameter | Range |
|---|---|
| Reference frequency | 75 to 100 MHz |
| Output frequency | 8 × reference, 600 to 800 MHz |
| Supply, vdda and vddd | 1.8 V ± 5 % (1.71 to 1.89 V) |
| Temperature | −40 to 125 °C |
| Output load | 250 fF |

Every figure below is given at five corners:

| Corner | Process | Supply (V) | Temperature (°C) | Resistors and capacitors |
|---|---|---|---|---|
| tt | typical | 1.80 | 27 | typical |
| ss_hot | slow | 1.71 | 125 | high |
| ss_cold | slow | 1.71 | −40 | high |
| ff_cold | fast | 1.89 | −40 | low |
| ff_hot | fast | 1.89 | 125 | low |

## Start-up and lock

After `rst_n` is released the logic biases the DAC for 12 reference cycles and then searches the band
with the ring running free, counting divided edges over 64 reference cycles at a time. It then
measures the kept band's slope, which sets the loop gains, and trims the TDC's centre flop with both
of its inputs taken from one reference edge. These steps take about 1000 reference cycles by the
sequence's own counts (rtl/README.md). In lock entry the divider is restarted on the reference every
third cycle until the error fits the select window, after which the filter acquires on the eight
TDC taps, hands over to a bang-bang fine gear on the centre flop, and asserts `locked` and opens the
output gate once the code has stayed on two adjacent values for 16 cycles.

A system that knows its band can write control = 0x08 with band, dac_preset and trim, and the logic
then goes from the bias step straight to lock entry. The lock time below covers this case, with
gain_count also set (control = 0x88) so that the gains are those of a cold start, and it is counted
from the start of lock entry. In lock the fine gear follows supply and temperature, and near a rail
of the DAC the logic hops to the neighbouring band. A reference that stops parks clk_out low within
3.67 divided periods (limit 4, `make logic_bench`, model at tt, CI run of 035c875), and the loop
relocks when it returns. A calibration that cannot succeed sets cal_fail and keeps the output low.

## Performance

The figures of record come from the clean-clone CI run of commit 035c875 and are the ones in README.md's
Results table. "Transistors" means the schematic netlists of the line, DAC, reference buffer, divider
and clock gate with estimated wire loads, together with the TDC extracted from its layout. "Model"
means the real-number model around the same logic, fitted to the block benches at each corner.
"Estimate" means the noise budget, which folds simulated sensitivities with .noise.

### Bands

Each cell gives the band's frequency at DAC codes 0 and 127 in MHz, from the tuning sweep
(`make tuning CORNER=C` at commit 7991d8f, run folders build/runs/tuning/C, schematic). The ring is closed through the
reference buffer with the divider and clock gate on it, and every band is measured at codes 0, 16,
32, ... 112 and 127 in benches/model_line.sp at a relative tolerance of 1e-4. The TDC is not in this
bench, and its inputs carry their wire loads only. The sweep took 525 to 790 CPU-s a corner, beside seven other simulations.

| Band | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 0 | 354.4 to 506.2 | 258.6 to 357.8 | 232.2 to 344.4 | 477.3 to 719.7 | 462.6 to 654.7 |
| 1 | 402.0 to 564.6 | 295.3 to 402.4 | 266.7 to 389.3 | 537.7 to 795.5 | 519.7 to 723.5 |
| 2 | 457.6 to 638.5 | 338.2 to 458.5 | 306.5 to 446.0 | 607.9 to 891.2 | 584.1 to 806.3 |
| 3 | 531.0 to 719.0 | 396.5 to 522.2 | 363.8 to 511.9 | 698.2 to 990.5 | 668.4 to 897.5 |
| 4 | 632.9 to 843.1 | 474.4 to 617.2 | 443.6 to 615.8 | 827.9 to 1153.4 | 777.6 to 1026.8 |
| 5 | 727.5 to 947.5 | 552.5 to 702.8 | 521.5 to 707.2 | 939.8 to 1277.8 | 877.8 to 1135.3 |
| 6 | 841.6 to 1061.9 | 648.9 to 800.4 | 621.1 to 814.3 | 1072.0 to 1406.0 | 997.0 to 1252.0 |
| 7 | 963.1 to 1177.5 | 752.7 to 898.6 | 731.3 to 918.7 | 1212.0 to 1537.0 | 1124.1 to 1373.9 |

The range rows are judged on the line bench (benches/line_bands.sp, transistors, CI run of 035c875),
which runs at ngspice's default tolerance (doc/notes/model_line_accuracy.md). Its lowest frequencies
agree with the sweep within 0.5 MHz, and its highest read 0.5 to 0.8 % below the sweep's.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| Lowest frequency, MHz | ≤ 600 | 354.1 | 258.6 | 232.2 | 476.8 | 462.5 |
| Highest frequency, MHz | ≥ 800 | 1170.6 | 893.8 | 911.3 | 1528.0 | 1367.3 |
| Narrowest overlap of adjacent bands, % of the narrower band | ≥ 15 | 45.2 | 32.5 | 44.2 | 55.2 | 50.7 |

![Tuning curves](tuning_curves.png)

### Loop

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold | ff_hot | Source |
|---|---|---|---|---|---|---|---|
| Lock time from a preset band with 300 ps phase error, 75 MHz reference, µs | ≤ 2 | 0.814 | 0.641 | 0.601 | 0.601 | 0.721 | model |
| The same, 100 MHz reference, µs | ≤ 2 | 0.541 | 0.471 | 0.431 | 0.611 | 0.551 | model |
| Loop bandwidth at 75 MHz, 40 and 60 ps modulation, MHz | 2 to 10 | 6.17, 4.00 | 4.95, 2.96 | 3.25, 3.57 | 3.74, 3.06 | 3.65, 2.46 | model |
| Loop bandwidth at 100 MHz, 40 and 60 ps modulation, MHz | 2 to 10 | 5.15, 3.47 | 5.91, 4.00 | 4.43, 2.93 | 4.52, 2.96 | 4.22, 2.74 | model |
| Peaking, dB | ≤ 1.5 | 0.27 | 0.56 | 0.85 | 1.23 | 0.82 | model |
| Deterministic jitter at 100 MHz, spread of the output periods in lock, ps peak to peak | ≤ 60 (stretch ≤ 40) | 27.66 | 23.10 | 40.51 | 20.04 | 25.55 | transistors |
| The same at 75 MHz, 30 cycles held after lock (`make loop_75`, `make loop_refs`, outside CI) | ≤ 60 | not run | not run | 52.82 | 41.31 | 31.62 | transistors |
| Random jitter, 100 kHz to 50 MHz, ps rms | ≤ 12 at tt | 6.86 | 6.92 | 9.17 | 10.37 | 8.84 | estimate |
| Power of the analog blocks at 800 MHz into 250 fF, mW | ≤ 11 at tt | 5.40 | 3.46 | 3.45 | 6.84 | 6.37 | transistors |
| Power of the logic in lock at 100 MHz, mW | reported | 4.88 | | | | | routed logic |
| Power of the whole IP in lock, mW | ≤ 11 at tt (goal) | 10.28 | | | | | transistors and routed logic |

The lock time is counted from lock entry (`make model CORNER=C`). The jitter and power come from the
closed loop with the logic in d_cosim (`make loop CORNER=C` at 100 MHz), where the jitter is the
spread of every output period over the locked cycles at the end of the run (at most 20) whose code
stays within 2 LSB of their median, leaving out the cycles of a 300 ps reference phase step. A longer
lock can spread more while the fine gear dithers over three codes, so the table's figures are not the
part's bound. That run has no device noise, so this is deterministic jitter only. The random jitter is
the noise budget's estimate (`make budget CORNER=C`), and the logic's power comes from the routed
logic at the typical corner with the activity of 1000 locked cycles of the logic's own testbench
(`make flow`). Synthesis gates the clock of 738 of the logic's flops with 53 of the kit's clock
gates, and 717 of those clocks stand still in lock. Of the logic's 4.88 mW, 1.41 mW is the clock tree,
1.15 mW the flops and 2.32 mW the combinational cells (doc/notes/logic_power.md).

Below 100 MHz one DAC code is a larger share of the 60 ps: up to 48 ps of eight-period error at
ff_cold and 75 MHz. The band search holds ki_fine from 9 to 12 at 8, half a code, so wherever a code is
above about 27 ps the fine gear dithers on two codes. Held 30 cycles after lock with no phase step
(transistors with the extracted TDC, the sources of commit 6d9731f, outside CI), the loop spreads
52.82 ps at ss_cold and 41.31 ps at ff_cold at 75 MHz (`make loop_75`), 31.62 ps at ff_hot and 75 MHz,
37.49 ps at ff_cold and 82.5 MHz, 38.34 ps at ss_cold and 85 MHz and 34.46 ps at tt and 87.5 MHz
(`make loop_refs`), each on two codes. tt and ss_hot at 75 MHz were not run. A loop whose zero drifts
across a code after lock still visits three codes: see Limits not met.

The band search keeps the band whose lock code is nearest 64, so a loop often locks on the DAC's
major carry. `make loop_carry` holds the closed loop there at ss_cold (80.5 MHz reference, band 5,
codes 62 to 64 in lock, transistors with the extracted TDC, run folder build/runs/loop/carry_ss_cold
at commit 7991d8f, and the same figure with the sources of 6d9731f). Its spread is 50.03 ps over 32 locked cycles. The cycles at codes 63 and 64
spread 8.2 to 30.7 ps, and the widest, 41.3 to 49.4 ps, are those at code 62, where the fine gear's
dither over three codes leaves 30 to 52 ps of eight-period error.

The lock transient below is the closed-loop run at tt of the clean-clone CI run of 035c875
(transistors with the extracted TDC, `make loop CORNER=tt`; its printed log is
build/signoff/tutvane/spec/loop/tt/command.log of that run, and `make lock_transient CORNER=tt` writes
the same log itself). `make lock_png` draws it. The loop starts from a preset band and code with the
ring 251 ps slow, locks, and ten locked cycles later the reference takes a 300 ps phase step.

In this run the logic wrote band 4, code 68 and trim 8, declared lock at reference cycle 66 and held
it to the end (20 cycles), with the DAC code on 82 to 84. The step at cycle 76 reads −280 ps at the
multiplexer and the next cycle is back inside the lock dither. The run printed dj_pp_ps = 27.66,
power_mw = 5.397 and agree_pct = 8.1. It took 1624 CPU-s (278 s of block benches and 1346 s of loop).
Before injection and on the held and restart edges of lock entry the ring's edge is not the eighth
after an injected one, so the error there reads several nanoseconds, and those points are drawn at
the edge of the scale. In lock the error sits at +5.6 to +39.8 ps with a mean of +21 ps, so in this
run the trimmed centre flop's threshold, about which the fine gear dithers, lies some 21 ps from zero
at the multiplexer.

![Lock transient](lock_transient.png)

### Phase noise

The random jitter is an estimate. Small charge kicks into every ring node of the free-running ring at
the corner's 800 MHz band and code give its impulse sensitivity functions, .noise at 24 points of the
cycle gives each device's noise current into those nodes, and the budget folds the two through the
injection, which resets the ring's phase once a reference period (doc/notes/budget.md). The tracking
loop's own suppression below its 2 to 10 MHz bandwidth is left out, so the estimate errs high.

| Source, ps rms, 100 kHz to 50 MHz | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Line starve devices | 0.40 | 0.59 | 0.56 | 0.45 | 0.49 |
| Line switching devices | 0.53 | 0.57 | 0.47 | 0.48 | 0.48 |
| Multiplexer | 0.24 | 0.41 | 0.34 | 0.19 | 0.26 |
| DAC and its bias | 6.82 | 6.86 | 9.14 | 10.35 | 8.81 |
| Reference path | 0.09 | 0.14 | 0.10 | 0.06 | 0.09 |
| Clock gate and output buffer | 0.06 | 0.09 | 0.07 | 0.05 | 0.07 |
| Total | 6.86 | 6.92 | 9.17 | 10.37 | 8.84 |

The DAC's beta multiplier sets most of it, because its relative current noise reaches the ring's
starve gates unfiltered up to about 20 MHz. The plot shows the phase noise by source of the tt budget in
the CI run of 2ea0962 (`make budget CORNER=tt`, then `make phase_noise_png`, draw the same).

![Phase noise by source](phase_noise.png)

### TDC

The TDC is measured on its extraction (CI run of 035c875). The step and linearity come from
`make tdclin CORNER=C`, with the taps at the corner's lock current. The offset is that of the centre
flop over 20 mismatch samples (`make tdc CORNER=C`), each with its own trim search on the core's
calibration path: start and stop through the reference buffer's paths, and the taps biased by the
DAC at the corner's lock code, with the kit's mismatch on the reference buffer and the DAC as well.
A search that ends on code 0 or 15 would be a failed calibration; none does.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| Step, ps | reported | 130.41 | 183.13 | 194.03 | 102.01 | 106.98 |
| Largest DNL, LSB | reported | 0.54 | 0.54 | 0.68 | 0.58 | 0.45 |
| Largest INL, LSB | reported | 0.36 | 0.39 | 0.40 | 0.37 | 0.36 |
| Offset after trim, largest of 20 samples, ps | ≤ 20 | 9.00 | 11.91 | 13.87 | 8.41 | 8.20 |
| Offset before trim, largest of 20 samples, ps | reported | 25.3 | 37.7 | 59.6 | 22.2 | 37.7 |
| Trim codes over the 20 samples | 1 to 14 | 4 to 10 | 4 to 10 | 2 to 9 | 4 to 10 | 8 to 13 |

The drawn TDC measures 130.6 µm by 16.9 µm (2207.3 µm²), is clean in DRC and matches its schematic
in LVS (214 devices, 19 ports).

![TDC layout](tdc_layout.png)

## Limits not met

- Setup slack of the routed logic. The flow leaves −1.285 ns at the slow corner with the 5 % derate
  and a 45 to 55 % reference duty, worst on full-cycle paths from the sequencer into the filter's
  integrator and DAC register, where the sequencer's gated clock arrives 1.37 ns after the filter's. Hold, routing, DRC and antennas are met. Three attempts
  are recorded in doc/notes/logic_flow_timing.md and the clock-gated runs in doc/notes/logic_power.md.
- Band hop. While a hop runs, the output comes from the free ring and misses the 60 ps jitter limit.
  In the model the free periods were off by up to 108 ps (ff_cold, band 3 to 4), the first injected
  period was up to 68 ps long, the re-centring reached 152 ps (ss_hot), and the 75 MHz supply and
  temperature ramps ended at 67.3 ps (tt) and 61.5 ps (ss_cold), after three recorded attempts
  (doc/notes/model_band_hop.md). A hop that the fine gear can follow needs finer band steps in the
  line.

- Deterministic jitter at 75 MHz. At ss_cold, where one code is about 42 ps of eight-period error, a
  loop whose zero drifts across a code after lock visits codes 34 to 36 and spreads 70.05 ps over 62
  locked cycles (`make loop_75`, case ss_cold_trim5, transistors with the extracted TDC). Three
  attempts are recorded in doc/notes/loop_75mhz_dither.md; a DAC step of at most about 30 ps where a
  code is large now is the next change.

Also not built yet are the TDC centre flop's decision time and MTBF, and the model's agreement on a
reference frequency step. `signoff/pending` lists each with
its reason.
