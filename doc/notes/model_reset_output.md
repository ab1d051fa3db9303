# Output after a reset in lock

## Cause

In the logic bench (`make logic_bench`, model on model/tutvane_tt.params) each case starts from a
reset, and the case before it often ends in lock. The reset drops bias_en, the DAC turns the line's
current off and the ring stops. cgate's flops are clocked by mux_out's falling edges, so they keep
the open state they had, and gate_en going low can't reach the gate until the ring runs again.
clk_out therefore holds whatever level mux_out stopped at, which can be high, and when the bias
returns the first pulse through the still open gate can be short. The model showed one such pulse
of 37.5 % of the output period.

Loss of reference does not do this, because the bias stays on and the ring keeps running.

## Status

Not fixed. The logic can't fix it while reset still turns the DAC off. rst_n is the logic's only
reset, and the reset test requires every output to be known before any clock edge, so every output
is constant while rst_n is low: a flop reset by rst_n holds its reset value throughout reset, and
one that is not is unknown at power-up. bias_en therefore either drops at once, which stops the
ring before cgate has seen gate_en fall, or stays high throughout reset, which keeps the DAC and the
line running in reset and makes bias_en a constant. The second would change the reset row of the
architecture's sequence table and spend the line's and DAC's power in reset, so it is not made.

The fix we propose is in cgate: clear both of its flops while the bias is off, from an extra input
driven by `bias_en`, so that clk_out is held low whenever the ring can't run. Clearing them while
mux_out is high cuts that pulse short, but it is the ring's last pulse before it stops. The
restart strobe (control bit 1) keeps the bias on, so it already closes the gate on the running
ring. The testbench judges output pulses from lock entry on and counts the leftover pulses of a
reset apart as `leftover_pulses`.
