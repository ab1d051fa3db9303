# Tutvane: benches, co-simulation build, tests and sign-off
CORNER ?= tt
PYTHON ?= python3

.PHONY: all setup test pytest signoff clean

all: loop

include $(sort $(wildcard mk/*.mk))

# Python packages the project imports
setup:
	$(PYTHON) -c "import numpy, pytest" 2>/dev/null || $(PYTHON) -m pip install -q numpy pytest

pytest: setup
	$(PYTHON) -m pytest -q tests

# The TDC's own configuration runs beside the models one, on two cores, while the loops leave cores idle.
# The models one starts its jobs in the order of the locked rows, so the flow comes last, after 131
# short and long runs. Three jobs for two cores keep every run past half a core while the machine is
# full, which the closed loops need (about 2000 CPU-s against their 60 minutes), and still let the
# flow start beside them; two jobs a core gave the loops about half a core and took them to 56 minutes
# (doc/notes/loop_bench_cpu.md).
signoff: cosim
	mkdir -p build
	signoff run signoff/tutvane_tdc.toml -j 2 > build/signoff_tdc.log 2>&1 & analog=$$!; \
	signoff run signoff/tutvane.toml -j $$(( 3 * $$(nproc) / 2 )); models=$$?; \
	wait $$analog; drawn=$$?; cat build/signoff_tdc.log; \
	test $$models -eq 0 && test $$drawn -eq 0

test: pytest lint logic_smoke logic_reset logic_synth cosim_smoke signoff

clean:
	rm -rf build
