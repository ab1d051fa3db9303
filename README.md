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

| Figure | Limit | Result | Run | Source |
|---|---|---|---|---|
| Lock held at the end of the closed-loop run, tt | at least 16 cycles | 32 cycles | loop bench at tt in the sign-off run (`sim/loop.py`, as `make loop CORNER=tt`) | transistors |
| Start error of the free-running ring at the preset, tt | 300 ps | 293.7 ps slow | loop bench at tt in the sign-off run (`sim/loop.py`, as `make loop CORNER=tt`) | transistors |
| Deterministic jitter (spread of the output periods in lock), tt | 60 ps | 56.9 ps over the locked window, 10.3 ps in the last cycle | loop bench at tt in the sign-off run (`sim/loop.py`, as `make loop CORNER=tt`) | transistors |
| Power of the analog blocks at 800 MHz into 250 fF, tt | 11 mW | 2.85 mW | loop bench at tt in the sign-off run (`sim/loop.py`, as `make loop CORNER=tt`) | transistors |
| MOSFETs in the loop deck | 500 | 477 | `make loop CORNER=tt` | transistors |
| ngspice CPU time of the loop, tt | 30 min | 489 s | loop bench at tt in the sign-off run (`sim/loop.py`, as `make loop CORNER=tt`) | transistors |
| Narrowest output pulse, enable at 16 phases, tt | at least 45 % | 47.8 % | `make gate CORNER=tt` | transistors |
| TDC tap, tt and ss_cold | 70 to 180 ps | 104 and 144 ps | `make tdc_tap` | transistors |
| TDC centre threshold at trim code 8, tt | | +2.5 ps | `make tdc_offset` | transistors |
| Ring keeps running after the reference stops high or low | clk_div edges after each stop | 6, 5, 5, 4 | `make refstop CORNER=tt` | transistors |

The sign-off run (`signoff run signoff/tutvane.toml`, every corner, transistors with estimated wire
loads) gave these figures, in a clean clone as CI runs it.

| Corner | f_low_mhz (max 600) | f_high_mhz (min 800) | overlap_pct (min 15) | min_pulse_pct (min 45) | lock_cycles (min 16) | dj_pp_ps (max 60) | power_mw |
|---|---|---|---|---|---|---|---|
| tt | 347 | 1163 | 39.9 | 47.8 | 32 | 56.9 | 2.85 |
| ss_hot | 315 | 937 | −11.5 | 49.0 | 0 | | |
| ss_cold | 197 | 874 | 39.7 | 46.2 | 0 | | |
| ff_cold | 354 | 1396 | 62.2 | 47.4 | 52 | 83.2 | 3.25 |
| ff_hot | 546 | 1415 | 25.9 | 48.1 | 0 | | |

The misses are on `signoff/pending` with their reasons: the band overlap at ss_hot, lock at ss_hot,
ss_cold and ff_hot, and jitter at ff_cold. The model, the noise budget, the TDC mismatch bench, the band and trim
searches, loss of reference, the logic bench and flow, and the TDC layout are not built yet. The typical
corner's figures meet their rows, and the planted clock-gate fault (a latch that opens on the wrong
phase) is caught by the gate bench.

Every figure names the run that made it. "Transistors" means the schematic netlists of the blocks with
estimated wire loads; nothing here is extracted from a layout yet. Rows of the specification that are not
met or not built yet are listed, each with its reason, in `signoff/pending`, which CI prints.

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
`tests/`, the logic's lint, smoke, reset and synthesis checks, and then `signoff run
signoff/tutvane.toml`.

Other targets, each with `CORNER=` where it simulates:

| Target | What it runs |
|---|---|
| `make model` | block benches at the corner and the real-number model at 75 and 100 MHz (model/README.md) |
| `make logic_bench`, `make logic_reset` | the logic's bench around the model, and its Icarus reset test |
| `make lint`, `make logic_smoke`, `make logic_synth`, `make logic_timing` | the logic's own checks (rtl/README.md) |
| `make line_bands`, `make ring_speed`, `make line_crossings` | the band table, one band and code, the line at the crossings |
| `make dac_bias`, `make dac_startup`, `make dac_settle`, `make dac_settle_cases` | the DAC's bias, start-up and code-step settling |
| `make window`, `make div8_window`, `make inject`, `make inject_late`, `make refstop` | select window, injection at offsets and late, a reference that stops |
| `make trim_search`, `make loop_zero`, `make refbuf_crossings` | the trim search on the calibration path, the loop's zero, the crossings |
| `make tdc_tap`, `make tdc_transfer`, `make tdc_window`, `make tdc_offset` | TDC tap, transfer, window and centre threshold |
| `make gate`, `make gate_load`, `make gate_reset` | clock gate at 16 phases, the ring's load with the gate open and shut, reset |
| `make cosim_smoke` | the logic in d_cosim against a scripted TDC code |

The project needs ngspice 45 (with XSPICE and d_cosim), Verilator, Icarus Verilog, Python 3 with NumPy
and pytest, the SKY130 PDK under `$PDK_ROOT`, and the sign-off command `signoff`. The sign-off command is
the project's sign-off: its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is on the pending list.

## Blocks

Each analog block is one hand-written SPICE subcircuit under `blocks/` on the kit's nfet_01v8,
pfet_01v8, cap_mim_m3_1 and res_high_po devices. `blocks/tutvane_core.spice` wires them together with
the standard cells (sky130_fd_sc_hd, transistor netlists) through which the logic's outputs enter.

| Block | Ports (besides vdd, vss) | Function |
|---|---|---|
| refbuf | ref_in, ring, sel, inj_en, cal, mux_out, tdc_start, tdc_stop, clk_ref | reference buffer, qualified injection multiplexer, latched TDC start, calibration path |
| line | in, out, vbn, vbp, band[2:0] | four pseudo-differential starved stages, inverting, eight MIM bands |
| dac | d[6:0], en, vbn, vbp, vtn, vtp | beta-multiplier bias with start-up, 7-bit current steering over a floor, replica bias for the TDC |
| tdc | start, stop, trim[3:0], vtn, vtp, q[8:0] | eight tunable taps, eight TSPC flops, start-seen flop, trim load on the fifth cell |
| div8 | clk, rst_n, ref_sync, sel, clk_div | TSPC divide-by-8 on the ring, select window, restart on a reference edge |
| cgate | clk_in, en, bias_en, out | input stage of its own on the ring, synchroniser on the output clock, glitch-free gate cleared while the bias is off, buffer into 250 fF |

The logic under `rtl/` is described in `rtl/README.md`. The behavioural stand-ins used to close the loop
before the transistors were ready are in `model/standins/`; they never enter a transistor deck.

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
| bias | the DAC's bias starts and the ring begins to run free | 16 |
| band search | injection off, DAC at code 64, binary search over the bands by counting divided edges for 64 cycles; the kept band and its neighbour counted at codes 16 and 112, the more even bracket of 64 kept (a lock code on a band's flat top loses); the kept band counted 32 codes either side of its lock code, which sets dac_preset, ki_fine and the band's gain mantissa | about 910 |
| trim search | both TDC inputs from one reference edge, a 4-bit search until the centre flop reads 8 ones in 16 | at most 72 |
| lock entry | three-cycle frames: the divider is held on the reference, released, and the ring's eighth edge is measured; one acquisition update a frame until the count is 4 or 5 | a few frames |
| acquire | acquisition gear on every edge until 16 codes at count 4 or 5 with three crossings, then the integrator is loaded with their mean | about 20 |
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

The run prints one line per reference cycle with the TDC count, the DAC code, the state, the lock flag,
the eight-period error at the multiplexer, and for locked cycles the spread of the eight output periods
and the injected period. dj_pp_ps is the spread of every output period over every locked cycle, with the
step's cycle and its transient left out.

## Documents

- `doc/design_review.rst`: the review table, each failing case with its fix and covering run.
- `doc/notes/`: one note per design failure, and the recorded attempts at missed limits.
- `signoff/tutvane.toml`: cells and benches for the sign-off command. `signoff/tutvane.limits.toml` is an
  unchanged copy of the locked limits.
