# Tutvane: benches, co-simulation build, tests and sign-off
CORNER ?= tt
PYTHON ?= python3

.PHONY: all test pytest signoff clean

all: loop

include $(sort $(wildcard mk/*.mk))

pytest:
	$(PYTHON) -m pytest -q tests

signoff: cosim
	signoff run signoff/tutvane.toml -j $$(nproc)

test: pytest signoff

clean:
	rm -rf build
