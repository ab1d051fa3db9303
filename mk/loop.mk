# Closed loop on transistors with the logic in d_cosim

.PHONY: loop

loop: setup cosim
	$(PYTHON) sim/loop.py --corner $(CORNER) --ref-mhz $(or $(REF_MHZ),100)
