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

signoff: cosim
	signoff run signoff/tutvane.toml -j $$(nproc)

test: pytest lint logic_smoke logic_reset logic_synth cosim_smoke signoff

clean:
	rm -rf build
