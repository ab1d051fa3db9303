# clock gate and output buffer
CGATE_RUNS = build/runs/cgate

.PHONY: gate gate_load gate_reset

gate:
	$(PYTHON) sim/run.py benches/gate.sp --corner $(CORNER) --out $(CGATE_RUNS)/gate_$(CORNER)
	$(PYTHON) sim/gate_pulse.py $(CGATE_RUNS)/gate_$(CORNER)/gate_wave.txt

# free-running core, ring period with the gate parked, open and parked again
gate_load:
	mkdir -p $(CGATE_RUNS)
	$(PYTHON) sim/run.py benches/gate_load.sp --corner $(CORNER) $(REFBUF_SET) \
		--out $(CGATE_RUNS)/gate_load_$(CORNER) > $(CGATE_RUNS)/gate_load_$(CORNER).log
	sed -n '/^results/,$$p' $(CGATE_RUNS)/gate_load_$(CORNER).log | grep ' = '

# output through a reset that stops the clock high and low
gate_reset:
	mkdir -p $(CGATE_RUNS)
	$(PYTHON) sim/run.py benches/gate_reset.sp --corner $(CORNER) \
		--out $(CGATE_RUNS)/gate_reset_$(CORNER) > $(CGATE_RUNS)/gate_reset_$(CORNER).log
	sed -n '/^results/,$$p' $(CGATE_RUNS)/gate_reset_$(CORNER).log | grep ' = '
