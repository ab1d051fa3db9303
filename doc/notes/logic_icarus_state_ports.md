# Filter frozen in Icarus by state compares in port connections

## Cause

The filter's `run`, `preload` and `fine` inputs and the lock detector's `acquiring` and `locked` inputs were first written as compares of the enumerated `state` directly in the port connections (for example `.run(state >= STATE_ACQUIRE)`). Icarus 13 evaluated `run` as unknown, so the integrator never moved. Verilator linted and built the same code without complaint. Icarus also rejects `inside`.

## Fix

Each of these signals is now a named `assign` in tutvane_logic.sv built from equality compares, and the port connects the signal. Both simulators agree after the change.

## Run that showed it

`make logic_smoke` (tests/logic/tutvane_logic_tb.sv in Icarus) printed `dac_fast = 64 -> 64` and failed the sign, latency and saturation checks. After the fix it prints `fails = 0`.
