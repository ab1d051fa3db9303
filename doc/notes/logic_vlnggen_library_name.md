# vlnggen names the library ".so" for SystemVerilog sources

## Cause

ngspice's vlnggen script takes the library name from the first argument that ends in `.v`. Every source here ends in `.sv`, so the name is empty and the script writes a hidden file `.so` and an object folder `_obj_dir`. A deck that asked for `tutvane_cosim.so` found nothing.

## Fix

The `cosim` rule in mk/logic.mk runs vlnggen in build/cosim, checks that `.so` is there and renames it to `tutvane_cosim.so`. The rule also drops MAKEFLAGS and passes `-j 2`, so Verilator's own build stays at two jobs under a parallel make.

## Run that showed it

`ngspice vlnggen -- --top-module tutvane_cosim -j 2 <sources>` in an empty folder left only `.so` and `_obj_dir`.
