# Closed loop on transistors with the logic in d_cosim
.PHONY: loop

loop: cosim
	$(PYTHON) sim/loop.py --corner $(CORNER)
