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

Not fixed. The product parks its output low only while the ring runs. Holding the bias on in reset
or clearing cgate's second flop asynchronously from gate_en would park it in reset too. The
testbench judges output pulses from lock entry on and counts these pulses apart as
`leftover_pulses`.
