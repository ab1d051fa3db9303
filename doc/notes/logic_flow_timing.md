# Half-cycle paths of the routed logic

## Cause

The first run of the stock flow on the logic (`flow/run.sh`, commit 73cf8e6, run folder
build/flow_try1, sky130hd, three cores) routed with no violation but left −1.458 ns of setup slack at
the slow corner (ss_100C_1v60 with the 5 % derate, propagated clocks, the routed design's extracted
parasitics). Its corner report was written afterwards from the run's final database with the same
commands, because the report script of that commit used an option that OpenSTA does not take. The
failing paths were all half-cycle paths, and four kinds of them missed:

| Path | Slack (ns) | What took the time |
|---|---|---|
| captured count (falling edge) to the integrator, code and DAC-port registers | −1.458 | 1.84 ns of buffers for the count's fanout (each count bit selects 162 candidate bits), then the 9-way pick and the priority chain behind it |
| captured TDC word to `rdata` | −1.43 | 1.7 ns of clock tree before the capture flop, then six gates of the read multiplexer |
| `q` to the count captured on the falling edge | −0.62 | the ones count built from the kit's full-adder cells, about 1 ns each at ss_100C_1v60 |
| clk_div's rising edge to lor on its falling edge | −0.12 | half of the 5.2 ns divided period |

The structural look (`make logic_timing`) showed 0.001 ns for the first path, with no clock tree,
no derate, no duty and no placement.

## Attempts

1. Flow only. No full- or half-adder cells (ADDER_MAP_FILE left empty, as the stock gcd design does)
   and a placement density of 0.5 instead of 0.6, with the TDC's input delay of 1.6 ns measured below.
   Run folder build/flow_a1 (commit 73cf8e6 with these settings): −1.378 ns. The count's paths came to −0.64 ns, the ones count and
   clk_div's paths met, and the read-back of the TDC word became the worst at −1.38 ns. Kept.
2. Logic. The captured count is also captured one-hot (decoded ahead of the flops, in the half cycle
   before the capture), so each of its flops drives only the candidates of its own level. The lock
   detector gives the end of the lock run as it would be at counts 4 and 5, so every candidate is
   resolved through the whole priority chain before the pick, and the count and the centre flop only
   pick one in the last gates. The read-back takes the TDC word after the address has selected among
   the rising-edge registers. The candidates and that selection are kept as nets, so that synthesis
   leaves the pick last. Run folder build/flow_a2 (the logic and flow of commit 4e652ab without the
   next attempt's changes): −0.492 ns. The count's paths met, and what
   was left was the read-back (−0.49 ns) and the enable of the DAC port's falling-edge register
   (−0.12 ns), a path from the fine-gain registers through an 8-bit compare, which also lost 0.75 ns
   to the clock tree's slower rising edge. Kept.
3. Logic and flow. The register block gives the filter a flop that tells whether the fine gains kept
   their value on the last edge, in place of the filter's copy of the gains and its compare, so the
   falling-edge register's enable is an AND of flops. The TDC word enters the read-back in a single
   gate behind kept address decodes. For the routing time, met1 is held to half its tracks in global
   routing and the cells are spread by one site in detailed placement. Run folder build/flow_a3
   (commit 4e652ab, `FLOW_RUN=build/flow_a3 FLOW_CORES=3 flow/run.sh`): −0.517 ns. The DAC port's
   enable met. The read-back now takes one gate from the capture flop to the output buffer and still
   misses by 0.52 ns (`rdata[7]` from `q[8]`'s flop) and 0.48 ns (`rdata[4]`). The falling edge
   reaches the capture flop 1.7 ns late through the clock tree, the flop's output crosses to the
   port's side of the block (1.06 ns into 0.05 pF), and the gate drives the rest (0.98 ns), all
   against the 3.5 ns from the falling edge to 1 ns before the next rising edge less the duty's
   0.5 ns. Two paths miss by less: the trim search's count of the centre flop (−0.07 ns), behind the
   centre flop's buffers, and `dac[0]` (−0.05 ns), from the DAC port's falling-edge register.
   Routing took half the time of attempt 2, 13.6 minutes and 31.6 CPU-minutes against 28.3 and
   72.5. Kept.

After three attempts the setup row stays open at −0.517 ns, and −0.492 ns (attempt 2) is the best
figure of the three. What is left are paths from falling-edge flops to the ports, whose budget counts
from the reference edge at the port while the flops see that edge 1.7 ns later. Hold (0.122 ns at
the fast corner), routing, DRC and antennas (0 violations) are met in all three runs.

Every logic change keeps the cycle behaviour exactly. A Yosys equivalence of the logic before these
changes (commit 73cf8e6) against the logic after them, flattened, with asynchronous resets as
synchronous ones, registers matched by name and `equiv_simple -seq 2`, proves all 2793 matched
signals, outputs included. The same script fails on a copy in which count 5 reads the lock run's end
of count 4. `make lint`, `make logic_smoke` (fails = 0), `make logic_reset` (x_outputs = 0) and `make
logic_synth` pass, and so do `make cosim_smoke CORNER=tt` (latency_cycles = 2, lock_codes = 28,
dac_step_lsb = 2.75, the figures of rtl/README.md), `make logic_bench` (fails = 0, x_outputs = 0,
lor_periods = 3.68) and `make logic_fault` (fails = 369 with the planted sign fault).

The kept nets cost the structural look. `make logic_timing` printed 0.001 ns before these changes
and prints −1.528 ns after them, on a full-cycle path from the hop's decision through the kept
candidates into the DAC port's register, because its ABC run can't restructure across kept nets. In
the routed flow the worst full-cycle path into the filter's code and integrator registers has
0.08 ns (build/flow_a3).

## The TDC's delay to the logic

The TDC's flops clock on the stop, which refbuf derives from the same reference edge as clk_ref, so
`q` is an input delay against clk_ref's rising edge. Two measurements on the extracted TDC, each a
copy of a project bench with more measures, give it (run folders under build/runs/flow):

| Corner | Stop after clk_ref (ps) | Flips 37.5 ps or more from a threshold settled after the stop (ns) | Slowest flip 12.5 ps from a threshold (ns) |
|---|---|---|---|
| ss_hot | 283 | 1.25 | 4.0 |
| ss_cold | 254 | 1.25 | 2.0 |
| ff_cold | 157 | 0.75 | more than 4 |

The first column is benches/model_tdc.sp at the corner's lock code, with clk_ref's and tdc_stop's
second rising edges measured (model_tdc_stop_C). The others are benches/tdc_transfer.sp at the
corner's lock current, with the first of 0.25, 0.5, 0.75, 1, 1.25, 1.5, 1.75, 2, 2.5, 3 and 4 ns after
the stop from which every output stays within a tenth of the supply of its final level
(tdc_settle100_C with 100 ps steps, tdc_settle_C with the bench's 25 ps). In the 100 ps sweeps the
flips land 37.5 to 87.5 ps from their thresholds, except q2 at ss_hot and q4 at ff_cold, 12.5 ps
from theirs, which took 3 ns and more than 4 ns. The flow takes 0.28 + 1.25 ns, rounded up to 1.6 ns,
as the maximum and 0.16 + 0.5 ns, rounded down to 0.6 ns, as the minimum.

A flop that meets its input within a few picoseconds of its threshold resolves later, up to 4 ns
after the stop in these sweeps, which leaves less than the half cycle's remainder for the ones
count. That is the decision row's question (tdc_decision), and it is not timed by the flow. A late
bit matters for the count in another way too. Between counts 3 and 4 three count bits change, so a
bit that resolves while the ones count is captured can leave any of eight counts in the register,
not only 3 or 4.

## Not timed

The slow corner is the kit's ss_100C_1v60, the sign-off command's default slow corner for sky130hd.
ss_n40C_1v60 is slower at this supply (a nand2_1's rise delay is 20 % longer in its tables), and the
flow does not time it.

## The clean-clone CI run

The first clean-clone CI run with the flow bench (commit 3cc116d, eight cores, run folder
build/signoff/tutvane/spec/flow/tt/flow) gave −0.693 ns at the slow corner. The worst path is again the
read-back of the TDC word, from filter.tdc_word[4] on the falling edge through three placement buffers
and one gate to rdata[4]: 1.73 ns of clock tree, 0.78 ns in the flop and 1.69 ns of buffers and gates
against the 3.5 ns left after the output budget and the duty. That run differs from attempt 3 in its core
count (8 against 3) and in status bit 6, which now reads lor from its clk_div flop, so its placement is
not the same. Hold was 0.085 ns, with no routing, DRC or antenna violation. The row stays open after
its three attempts. A rising-edge copy of the TDC word for the read port would take these paths off the
half cycle, at the cost of half a cycle of read latency on address 9 and status bit 7.

## The clean-clone CI run of 035c875

After the band search's fine-gain rule changed (ki_fine from 9 to 12 held at 8, applied from the
register while the mantissa is divided), the flow gave −1.285 ns at the slow corner (hold 0.102 ns, no
routing, DRC or antenna violation). The worst paths are now full-cycle paths into the filter's
integrator and dac_rise (−1.07 to −1.29 ns), from the sequencer's hop_holdoff through the filter's
priority chain: 9.0 ns of cells and wires, with the launching flop's gated clock 2.77 ns after the
root against 1.40 ns at the capturing flop (OpenSTA on the run's 6_final.odb and 6_final.spef with
propagated clocks). In the CI run of 2ea0962 the same paths into dac_rise missed by 0.197 ns. The
change itself adds one 4-bit comparison to a register of the band search, so the loss is the clock
tree and placement of a different netlist. A clock tree that balances the sequencer's gated flops
against the filter's would take most of it back.
