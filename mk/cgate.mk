# clock gate and output buffer
.PHONY: gate

gate:
	$(PYTHON) sim/run.py benches/gate.sp --corner $(CORNER) --out build/runs/cgate/gate_$(CORNER)
	$(PYTHON) sim/gate_pulse.py build/runs/cgate/gate_$(CORNER)/gate_wave.txt
