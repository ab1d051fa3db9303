# Closed loop on transistors with the logic in d_cosim
REF_MHZ ?= 100

.PHONY: loop

loop: setup cosim
	$(PYTHON) sim/loop.py --corner $(CORNER) --ref-mhz $(REF_MHZ)
