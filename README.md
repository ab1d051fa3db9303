# Tutvane

Tutvane is a multiplying delay-locked loop (MDLL) for SKY130. It makes the 800 MHz forwarded clock of a
die-to-die link from a 100 MHz reference (N = 8), and 600 to 800 MHz from 75 to 100 MHz references, at
1.8 V ± 5 % and −40 to 125 °C. A four-stage current-starved ring is reset by the clean reference edge on
every eighth rising edge, so the ring's phase error never accumulates past one reference period. A flash
TDC measures the ring's eight-period error at the multiplexer, and the logic turns it into a 7-bit DAC
code that sets the ring's starving current. Eight switched-MIM bands give the coarse range.

```
ref_in ─►┌────────────┐ mux_out ┌──────────────┐ ring
         │ refbuf     ├────────►│ line         ├─────┬──────────────┐
         │ buffer+mux │◄────────┤ 4 stages     │     │              │
         └─┬──┬───┬───┘  ring   │ 8 MIM bands  │     ▼              │
           │  │   ▲ sel         └──────▲───────┘  ┌──────┐         │
  tdc_stop │  │   └───────────────────────────────┤ div8 │◄────────┘
           ▼  ▼ tdc_start              │ vbn vbp  └──┬───┘ clk_div
         ┌──────────┐ q[8:0]   ┌───────┴──────┐      │
         │ tdc      ├─────────►│ logic (SV)   │◄─────┘
         │ 8 taps   │◄─────────┤ seq, PI, lock│─────► dac[6:0], band[2:0]
         └──────────┘ trim[3:0]└──────┬───────┘
                                      │ gate_en   ┌──────────┐
     mux_out ────────────────────────────────────►│ cgate    ├──► clk_out (250 fF)
                                                  └──────────┘
```

## Results

Every figure below comes from the clean-clone CI run of commit 035c875 (`.ci/run`, empty HOME, eight
cores, shared/ beside the clone). "Transistors" means the schematic netlists of the line, DAC,
refbuf, divider and clock gate with estimated wire loads, and the drawn TDC's extraction. "Model" is the real-number model around the same
logic, fitted to the block benches at the corner. "Estimate" is the noise budget, which folds simulated
sensitivities with .noise, because ngspice's devices are silent in transient. Rows that are not met or
not built yet are listed with their reasons in `signoff/pending`, which CI prints.

| Figure (limit) | tt | ss_hot | ss_cold | ff_cold | ff_hot | Source, bench |
|---|---|---|---|---|---|---|
| Band union low, MHz (at most 600) | 354.1 | 258.6 | 232.2 | 476.8 | 462.5 | transistors, `line` |
| Band union high, MHz (at least 800) | 1170.6 | 893.8 | 911.3 | 1528.0 | 1367.3 | the same |
| Narrowest overlap of adjacent bands, % (at least 15) | 45.2 | 32.5 | 44.2 | 55.2 | 50.7 | the same |
| Narrowest output pulse, enable at 16 phases, % (at least 45) | 47.8 | 48.9 | 46.1 | 47.3 | 48.1 | transistors, `gate` |
| Loop bandwidth at 75 MHz, 40 and 60 ps, MHz (2 to 10) | 6.17, 4.00 | 4.95, 2.96 | 3.25, 3.57 | 3.74, 3.06 | 3.65, 2.46 | model, `model` |
| Loop bandwidth at 100 MHz, 40 and 60 ps, MHz (2 to 10) | 5.15, 3.47 | 5.91, 4.00 | 4.43, 2.93 | 4.52, 2.96 | 4.22, 2.74 | the same |
| Peaking, dB (at most 1.5) | 0.27 | 0.56 | 0.85 | 1.23 | 0.82 | the same |
| Lock from a preset band with 300 ps, 75 and 100 MHz, us (at most 2) | 0.814, 0.541 | 0.641, 0.471 | 0.601, 0.431 | 0.601, 0.611 | 0.721, 0.551 | the same |
| Failed model assertions (0) | 0 | 0 | 0 | 0 | 0 | the same |
| Cycles held in lock at the end of the closed-loop run (at least 16) | 20 | 20 | 20 | 20 | 20 | transistors, `loop` |
| Deterministic jitter, ps (at most 60, stretch 40) | 27.66 | 23.10 | 40.51 | 20.04 | 25.55 | the same |
| Model against transistors after a 300 ps step, % (at most 20) | 8.1 | 6.0 | 12.0 | 5.5 | 6.1 | the same |
| Power of the analog blocks at 800 MHz into 250 fF, mW (at most 11 at tt) | 5.40 | 3.46 | 3.45 | 6.84 | 6.37 | the same |
| Lock declared at reference cycle | 66 | 58 | 74 | 70 | 92 | the same |
| Trim searched on the core | 8 | 9 | 5 | 9 | 12 | the same |
| Random jitter, 100 kHz to 50 MHz, ps rms (at most 12 at tt) | 6.86 | 6.92 | 9.17 | 10.37 | 8.84 | estimate, `budget` |
| The same, the line's starve, switch and multiplexer devices together, ps rms | 0.70 | 0.91 | 0.81 | 0.69 | 0.74 | the same |
| The same, the DAC and its bias, ps rms | 6.82 | 6.86 | 9.14 | 10.35 | 8.81 | the same |
| TDC offset after trim, largest of 20 samples, ps (at most 20) | 9.00 | 11.91 | 13.87 | 8.41 | 8.20 | extracted TDC, refbuf and DAC schematics, `tdc` |
| TDC offset before trim, largest of 20 samples, ps (reported) | 25.3 | 37.7 | 59.6 | 22.2 | 37.7 | the same |
| Trim codes over the 20 samples (1 to 14) | 4 to 10 | 4 to 10 | 2 to 9 | 4 to 10 | 8 to 13 | the same |
| TDC step, ps (reported) | 130.41 | 183.13 | 194.03 | 102.01 | 106.98 | extracted, `tdclin` |
| TDC DNL and INL, LSB (reported) | 0.54, 0.36 | 0.54, 0.39 | 0.68, 0.40 | 0.58, 0.37 | 0.45, 0.36 | the same |

The logic's own figures have no analog corner:

| Figure (limit) | Value | Source, bench |
|---|---|---|
| Failed checks of the logic bench (0) | 0 | model at tt, `logic` |
| Unknown outputs after reset (0) | 0 | Icarus, `logic` |
| Divided periods from the last reference edge to the parked output (1 to 4) | 3.67 | model at tt, `logic` |
| Worst setup slack, ss_100C_1v60 with a 5 % derate, ns (at least 0) | −1.285 | routed logic, `flow` |
| Worst hold slack, ff_n40C_1v95 with a 5 % derate, ns (at least 0) | 0.102 | the same |
| Routing, DRC and antenna violations (0) | 0 | the same |
| Power of the logic in lock at 100 MHz, tt, mW (reported) | 4.88 | the same, activity of 1000 locked cycles of the logic's testbench |
| Power of the whole IP in lock, tt, mW (goal, at most 11) | 10.28 | `loop` and `flow` |

The closed loop of CI runs at 100 MHz and meets its rows at every corner there. The 40 ps stretch limit
of its deterministic jitter is missed at ss_cold, where this run spread 40.51 ps on codes 28 and 29,
and 27 in the cycles after the phase step; an earlier run at ss_hot spread 46.26 ps where the dither
reached a third code (doc/notes/loop_bench_corners.md, attempt 8). Below 100 MHz one code is up to
48 ps of eight-period error (ff_cold at 75 MHz), so the band search holds ki_fine from 9 to 12 at 8,
half a code, and wherever a code is above about 27 ps the fine gear dithers on two codes. Held 30
cycles after lock, outside CI, the loop spreads 31.62 to 52.82 ps at ss_cold, ff_cold and ff_hot at
75 MHz, ff_cold at 82.5 MHz, ss_cold at 85 MHz and tt at 87.5 MHz, each on two codes (`make loop_75`,
`make loop_refs`, the sources of commit 6d9731f). At ss_cold and 75 MHz the row is still missed when
the zero drifts across a code (below). The
random-jitter estimate meets its row at tt with 5 ps to spare, and the DAC's bias sets almost all of
it (doc/notes/budget.md). A trim search that ends on code 0 or 15 sets cal_fail, and such a part
gives no clock. On the core's calibration path every one of the 100 TDC samples ends its trim search
inside codes 1 to 14, on codes 2 to 13, and the largest offset after trim is 13.87 ps (ss_cold). The
raw thresholds lie nearest a rail at ss_cold, with a mean of +25.9 ps and a sigma of 20.7 ps
(doc/notes/tdc_trim_rail.md).

The whole IP draws 10.28 mW in lock and meets its 11 mW goal. Synthesis puts 738 of the logic's flops
behind 53 of the kit's clock gates, and the clocks of 717 of them stand still in lock
(doc/notes/logic_power.md, attempt 2). The routed netlist agrees with the RTL in the logic's testbench
(`make logic_routed`, doc/notes/logic_gate_level.md).

Three things are not met, each listed in `signoff/pending` with its attempts. The routed logic misses
setup at the slow corner by 1.285 ns, worst on full-cycle paths into the filter from the sequencer,
whose gated clock arrives 1.37 ns after the filter's, after three recorded attempts and the
clock-gated runs (doc/notes/logic_flow_timing.md, doc/notes/logic_power.md). The band hop in lock runs the ring free and misses the jitter limit while
it lasts (three recorded attempts, doc/notes/model_band_hop.md). At ss_cold and 75 MHz, where a code
is about 42 ps of eight-period error, a loop whose zero drifts across a code visits three codes and
spreads 70.05 ps over 60 held cycles (`make loop_75`, outside CI, three recorded attempts,
doc/notes/loop_75mhz_dither.md).
The rows that the locked limits gained last (the TDC's decision time and the model against a
frequency step) are not built yet.

The planted faults are caught in the same run: the clock-gate latch opening on the wrong phase gives
a narrowest pulse of 6.3 % at ff_cold (transistors), the DAC's reference resistance at half its value
moves loop_bandwidth to 0 MHz at tt (model, doc/notes/model_fault.md), the filter's sign reversed gives
18 failures in the logic bench (model), and the TDC's layout fault (the via from stop to the window
flop's clock left out) is caught by LVS.

In that run the models configuration ended in SIGNOFF OPEN with every failing row on the pending
list, and the TDC's own configuration in SIGNOFF PASS (DRC clean, LVS matched with 214 devices and 19
ports, 2207.3 µm²). The closed-loop deck holds 665 MOSFETs. That run took 68 minutes of wall time on
8 cores and 468 CPU-minutes, against the 30 minutes and 240 CPU-minutes it should stay under, and
`ci_time` is on the pending list. The loops took 1367 to 1822 CPU-s a corner and 36 to 46 minutes of
their 60-minute time-out, the budget 687 to 800 s of its 20 minutes, the TDC bench on the core's
calibration path 61 CPU-s a sample (6063 CPU-s for its 100 samples), and the flow 1725 s of wall time
and 5504 CPU-s (doc/notes/loop_bench_cpu.md).

## Running it

Two commands do all the set-up they need on a fresh machine with the tools below:

```
make loop CORNER=tt     # the closed MDLL on transistors, logic co-simulated
make test               # the project's tests, then the whole sign-off
```

`make loop` builds the logic for ngspice's d_cosim with Verilator, measures the blocks at the corner,
runs `benches/loop.sp`, and prints one line per reference cycle, the step response against the model's,
lock_cycles, dj_pp_ps, agree_pct, power_mw, the deck's MOSFET count and the CPU time of each part.
`REF_MHZ=75` runs it at another reference frequency (75 to 100 MHz). `make test` runs the tests under
`tests/`, the logic's lint, smoke, reset and synthesis checks, and then the sign-off of both
configurations side by side: `signoff/tutvane.toml` (every block, the model and the closed loop) and
`signoff/tutvane_tdc.toml` (the drawn TDC alone: DRC, LVS, extraction, its offset at tt and its layout
fault).

Other targets, each with `CORNER=` where it simulates:

| Target | What it runs |
|---|---|
| `make model` | block benches at the corner and the real-number model at 75 and 100 MHz (model/README.md) |
| `make logic_bench`, `make logic_reset` | the logic's bench around the model, and its Icarus reset test |
| `make lint`, `make logic_smoke`, `make logic_synth`, `make logic_timing` | the logic's own checks (rtl/README.md) |
| `make flow` | the logic through the stock OpenROAD flow on sky130hd in build/flow: slack at the slow and fast corners, routing, DRC and antenna violations, power at tt in lock and with the default activity (rtl/README.md) |
| `make flow_power` | the power in lock of an existing flow run, `FLOW_RUN=` its folder |
| `make line_bands`, `make ring_speed`, `make line_crossings` | the band table, one band and code, the line at the crossings |
| `make dac_bias`, `make dac_startup`, `make dac_settle`, `make dac_settle_cases` | the DAC's bias, start-up and code-step settling |
| `make dac_settle_carry` | one-LSB steps to and fro across the DAC's carries at 63/64 and 95/96 against 64/65 at tt, ss_cold and ff_hot, with the excess of each group of eight ring periods over the settled step (`sim/settle.py`, 300 to 450 CPU-s a case, outside CI) |
| `make window`, `make div8_window`, `make inject`, `make inject_late`, `make refstop` | select window, injection at offsets and late, a reference that stops |
| `make trim_search`, `make loop_zero`, `make refbuf_crossings` | the trim search on the calibration path, the loop's zero, the crossings |
| `make tdc_tap`, `make tdc_transfer`, `make tdc_window`, `make tdc_offset` | TDC tap, transfer, window and centre threshold |
| `make tdc`, `make tdc_alone`, `make tdclin`, `make tdc_lock_current` | TDC offset over 20 mismatch samples with the trim search on the core's calibration path and for the TDC alone, its step, DNL and INL, and the tap current at the lock code |
| `make tdc_gds`, `make tdc_extract`, `make tdc_png` | the TDC's layout, its extraction, and the layout picture |
| `make gate`, `make gate_load`, `make gate_reset` | clock gate at 16 phases, the ring's load with the gate open and shut, reset |
| `make cosim_smoke` | the logic in d_cosim against a scripted TDC code |
| `make tuning` | every band at codes 0, 16, ... 112 and 127, as build/runs/tuning/CORNER/tuning.txt (180 to 260 CPU-s a corner, outside CI) |
| `make tuning_png` | doc/tuning_curves.png from the five corners' tuning tables |
| `make loop_carry` | the closed loop at ss_cold locked on the DAC's major carry (codes 63 and 64 at 80.5 MHz), held 30 cycles; fails above 60 ps (about 1800 CPU-s, outside CI) |
| `make -j3 loop_75` | the closed loop at a 75 MHz reference at ss_cold and ff_cold from the block benches, held 30 cycles after lock, and at ss_cold with trim 5, held 60; prints the codes held in lock and fails above 60 ps (outside CI, 1900 to 2400 CPU-s a case; ss_cold with trim 5 fails, doc/notes/loop_75mhz_dither.md) |
| `make -j4 loop_refs` | the same at ss_cold and 85 MHz, ff_cold and 82.5 MHz, tt and 87.5 MHz and ff_hot and 75 MHz, held 30 cycles (outside CI, 1800 to 2200 CPU-s a case) |
| `make lock_transient` | the closed loop of `make loop`, its log kept as build/runs/lock_transient/CORNER/loop.log |
| `make lock_png` | doc/lock_transient.png from that log |
| `make budget`, `make phase_noise_png` | the random-jitter budget at the corner, an estimate from ISF kicks and .noise (doc/notes/budget.md), and the phase-noise plot of the tt run |

The project needs ngspice 45 (with XSPICE and d_cosim), Verilator, Icarus Verilog, Yosys, Magic, Netgen,
OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3 with NumPy and pytest (and matplotlib
for the three plot targets, which `make` installs), the klayout Python module (in `$PYTHON_EXE`), the
SKY130 PDK under `$PDK_ROOT`, and the sign-off command `signoff`. The sign-off command is the project's
sign-off: its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list.

## Blocks

Each analog block is one hand-written SPICE subcircuit under `blocks/` on the kit's nfet_01v8,
pfet_01v8, cap_mim_m3_1 and res_high_po devices. `blocks/tutvane_core.spice` wires them together with
the standard cells (sky130_fd_sc_hd, transistor netlists) through which the logic's outputs enter.

| Block | Ports (besides vdd, vss) | Function |
|---|---|---|
| refbuf | ref_in, ring, sel, inj_en, cal, mux_out, tdc_start, tdc_stop, clk_ref | reference buffer, qualified injection multiplexer, latched TDC start, calibration path |
| line | in, out, vbn, vbp, band[2:0] | four pseudo-differential starved stages, inverting, eight MIM bands |
| dac | d[6:0], en, vbn, vbp, vtn, vtp | beta-multiplier bias with start-up, 7-bit current steering over a floor into a spill node held at the sum's level, replica bias for the TDC |
| tdc | start, stop, trim[3:0], vtn, vtp, q[8:0] | eight tunable taps, eight TSPC flops, start-seen flop, trim load on the fifth cell, stop delay of four replica taps and a starved clock buffer; drawn (`layout/tdc.py`) |
| div8 | clk, rst_n, ref_sync, sel, clk_div | TSPC divide-by-8 on the ring, select window, restart on a reference edge |
| cgate | clk_in, en, bias_en, out | input stage of its own on the ring, synchroniser on the output clock, glitch-free gate cleared while the bias is off, buffer into 250 fF |

The logic under `rtl/` is described in `rtl/README.md`. The behavioural stand-ins used to close the loop
before the transistors were ready are in `model/standins/`; they never enter a transistor deck.

## Layout

The TDC is the one drawn block. `make tdc_gds` runs `layout/tdc.py` on the klayout.db module and writes
`build/gds/tdc.gds`, and `make tdc_png` redraws the picture below. The upper row holds the four stop
replica cells, the clock buffer, the eight taps and the trim load beside the centre cell. The lower row
holds the flops, mirrored so that both rows share the vss rail. Every tap and every replica stage reaches
its flop or load over the same drop. The block is 130.6 µm by 16.9 µm (2207.3 µm²). It has no error in
the kit's KLayout deck or in Magic's full rules, and Magic and netgen match it against `blocks/tdc.spice`
(214 devices and 19 ports in the sign-off's LVS). `make tdc_extract` writes its extraction
(`build/extracted/tdc.spice`), which every project bench that holds the TDC simulates, and the
sign-off extracts the drawing itself for both configurations. `signoff/tutvane_tdc.toml` judges the drawn block alone: DRC, LVS, extraction, its offset
at tt over 20 mismatch samples and its layout fault.

![TDC layout](doc/tdc_layout.png)

The first drawing's taps were 1.7 times slower than the schematic's, because the wiring on a tap was
2.8 fF against the 1 fF estimated (doc/notes/tdc_layout_extraction.md). The drawing now has four units
in every control pair with the switches widened to match, and four replica cells in the stop path. The
stop path's clock buffer is starved at five tap currents, so that the stop delay follows the taps and
the trim search lands near mid-range at every corner. The flop's input pair is W=1.26 (n) and 0.84 (p),
with the replica loads to match, and the four trim devices are weighted by width at L=0.36 (0.84,
1.68, 3.36 and 2 × 3.36 µm), a range of about 0.9 tap (doc/notes/tdc_trim_rail.md). In the CI run of
035c875 its extracted step is 102.0 to 194.0 ps at the lock currents (`tdclin`), and the closed-loop
bench's search on the calibration path ends at codes 8, 9, 5, 9 and 12 (tt, ss_hot, ss_cold, ff_cold,
ff_hot).

## How the loop works

In lock, the reference edge and the ring's own eighth rising edge reach the multiplexer together. The
divider opens the select window about two stage delays after the ring's falling edge that precedes the
eighth rising edge, and closes it 175 to 300 ps after that edge. A flop samples the reference as the
window opens, and only a reference seen low may pass, so a reference that is high, stuck or missing
leaves the ring to close the window and the ring never stalls. A reference that the flop has passed
keeps the multiplexer until it rises, so a reference that comes after the window has closed is still
injected.

The TDC start is the ring's edge inside the window, latched in refbuf, and is cleared half way through the
reference period by the reference's falling edge. The stop is the reference edge. A reference that comes
before the ring's edge therefore meets a cleared start and reads all zeros (ring slow), and one that
comes after the window reads all ones (ring fast). The start passes through a scaled copy of the
multiplexer and the stop through a copy of the calibration path, so that the trim found on the
calibration path puts the centre flop's threshold where the two edges leave the multiplexer together.

The logic captures the TDC word on clk_ref's falling edge and updates the DAC register on the next rising
edge, so the latency is exactly two reference cycles. The acquisition gear integrates the odd error
2·count − 9 on every edge. The fine gear uses the centre flop alone as a bang-bang sign and decides on
every second edge, so that each decision judges the code in force and the code dithers between two
adjacent values. The TDC taps are biased from a replica of the line's current, and the band search
counts the kept band's slope and sets both gears' gains from it, so the loop gain stays near 0.2 a
cycle at every corner and reference frequency.

## Sequence and calibration

The logic runs on clk_ref. `rtl/README.md` gives every state, register and timing figure.

| Step | What happens | Reference cycles |
|---|---|---|
| bias | the DAC's bias starts and the ring begins to run free | 12 |
| band search | injection off, DAC at code 64, binary search over the bands by counting divided edges for 64 cycles; the kept band and its neighbour counted at codes 16 and 112, the more even bracket of 64 kept (a lock code on a band's flat top loses); the kept band counted 32 codes either side of its lock code, which sets dac_preset, ki_fine and the band's gain mantissa | about 910 |
| trim search | both TDC inputs from one reference edge, a 4-bit search until the centre flop reads 8 ones in 16 | at most 72 |
| lock entry | three-cycle frames: the divider is held on the reference, released, and the ring's eighth edge is measured; one update of three acquisition steps a frame until the count is 4 or 5 | about three frames from 300 ps |
| acquire | acquisition gear on every edge until 8 codes at count 4 or 5 in which the count has crossed back, then the integrator is loaded with their mean, rounded, with the fraction at one half | about 15 |
| fine | bang-bang gear with the gate still closed, until 16 cycles on two adjacent codes | about 20 |
| locked | `locked` and `gate_en` high, loss of lock armed, band hop near a rail | |

A calibration that can't succeed (no band brackets the target, a trim at code 0 or 15, a ring that
never starts, or a lock time-out in both band candidates) sets cal_fail with the gate closed. A
transistor run or a system that knows its band writes control = 0x08 (skip_cal) with band, dac_preset
and trim, and the logic goes from the bias step straight to lock entry.

In lock the fine gear follows supply and temperature. When the integrator comes within 16 codes of the
top rail or 8 of the bottom one, the logic hops to the neighbouring band. The hop runs with injection
off and the output running from the free ring, takes a deadbeat step and a walk on the phase, and then
re-injects with the ring edge early. Its periods miss the 60 ps jitter limit while it runs, which is
listed in `signoff/pending` (band_hop, doc/notes/model_band_hop.md).

Loss of reference is detected in the clk_div domain, which keeps running on the ring. Every reference
edge advances a Gray count that one clk_div flop samples, and two empty samples set lor, which resets
`gate_en` and `locked` at once, so the output is parked low about 3.5 divided periods after the last
reference edge, within the limit of 4. lor is held until the sequencer has closed its own gate, so the
output stays low until the loop has locked again. A loss before lock restarts from the bias step, and
a loss in lock resumes at lock entry with the integrator preloaded from the held code.

## The closed-loop run

`sim/loop.py` (as `make loop CORNER=C REF_MHZ=F`) first runs short block benches at the corner through
`sim/model.py`: the line at the band that the logic's band search would keep, and the TDC with its trim
search. From them it takes the band, a start code 300 ps slow, the trim and the gains that the logic's
slope count would set. A free-running ring on the loop's own core checks the start code once. The loop
deck then resets the logic, writes skip_cal with band, dac_preset, trim, ki_acq, ki_fine and the band's
mantissa through the register port, and lets the sequencer bias the DAC, run lock entry, acquire and
lock. Eight cycles after lock the reference takes a 300 ps phase step, and the run goes on for ten more
cycles. The model takes the same step with the corner's parameters, and the bench prints the largest
gap between the two responses as agree_pct.

`make loop_carry` runs the same deck at ss_cold with a reference of 80.5 MHz, where lock falls on the
DAC's major carry (codes 63 and 64), from band 5 and the gains that the slope count sets there. It
holds 30 cycles after lock with no phase step, and fails unless codes 63 and 64 are both held in lock
and dj_pp_ps is at most 60 ps. `make loop_75` and `make loop_refs` run it at references below 100 MHz
with no phase step, from the block benches' band, preset, trim and gains.

The run prints one line per reference cycle with the TDC count, the DAC code, the state, the lock flag,
the eight-period error at the multiplexer, and for locked cycles the spread of the eight output periods
and the injected period. dj_pp_ps is the spread of every output period over a window of locked cycles. The
window counts back from the end of the run only while lock is asserted and the code stays within 2
LSB of the median code of the trailing locked cycles, and it leaves out the step's cycles, from the
one before the step to the one before the error has settled. `make loop` holds at most 20 locked
cycles, so a longer lock, in which the fine gear may walk over three codes, can spread more.

## Documents

- `doc/datasheet.md`: ports, registers, operating range and the figures at each corner, for users of the IP.
- `doc/design_review.rst`: the review table, each failing case with its fix and covering run.
- `doc/notes/`: one note per design failure, and the recorded attempts at missed limits.
- `signoff/tutvane.toml`: cells and benches for the sign-off command. `signoff/tutvane.limits.toml` is an
  unchanged copy of the locked limits.
