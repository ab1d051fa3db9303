# Clock gate: cleared while the bias is off

## Cause

A reset drops bias_en at once, the DAC turns the line's current off and the ring stops, usually
before cgate's flops have seen gate_en fall on two falling edges of mux_out
(doc/notes/model_reset_output.md). The flops kept the open state, so clk_out held whatever level
mux_out stopped at, and when the bias came back the still open gate passed the first pulses of the
restarting ring.

## Fix

cgate has a fourth input, bias_en, wired in tutvane_core to the output of the existing standard-cell
inverter xinv_bias_en. An inverter in cgate makes clear from it. While clear is high, XMrq pulls q1
low with XM2ps cutting q1's pull-up, XMrm holds m2 high, which turns off XM4pd and, with q1 low, m2's
own pull-down, and XMro pulls open low. No pull-up fights a clear device, whatever level the clock
stopped at. With open low, gate_b is high and clk_out low. When the bias returns, both flops hold
the closed state until gate_en is asserted again.

A clear that comes while mux_out is high cuts that pulse short. It is the ring's last pulse before
it stops. The restart strobe (control bit 1) leaves the bias on, so it still closes the gate on the
running ring through the flops.

## Results

benches/gate_reset.sp drives two copies of cgate into 250 fF each, with the gate open. At 20.1 ns
gate_en and bias_en fall together, and the clock of one copy stops high at 20.2 ns, the other's low
at 20.8 ns. The bias returns at 60 ns with gate_en still low, and both clocks run again from 61 ns.
The bench prints the highest output level while stopped (22 to 60 ns) and after the restart (60 to
80 ns). `make gate_reset CORNER=c` runs it. Schematic, run folders build/runs/loopckt/gate_reset_CORNER
(the first row with the earlier cgate, without the clear, in build/runs/loopckt/gate_reset_tt_old).

| Corner | Stopped high (mV) | Stopped low (mV) | After restart, high copy (mV) | After restart, low copy (mV) | CPU (s) |
|---|---|---|---|---|---|
| tt, earlier cgate | 1800 | 0.0 | 1843 | 1843 | |
| tt | 0.0 | 0.0 | 0.0 | 0.0 | 13 |
| ss_hot | 0.0 | 0.0 | 0.0 | 0.0 | 12 |
| ss_cold | 0.0 | 0.0 | 0.0 | 0.0 | 17 |
| ff_cold | 0.0 | 0.0 | 0.0 | 0.0 | 22 |
| ff_hot | 0.4 | 0.4 | 0.4 | 0.4 | 17 |

Every figure of the new cgate is below 0.5 mV. With the earlier cgate the output stayed high through
the reset in the copy stopped high, and both copies passed pulses after the restart.
