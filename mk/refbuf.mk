# Reference buffer and divider benches (schematic)
# The band and code put the ring near 800 MHz at tt; pick them again when the line or DAC moves.
REFBUF_BAND ?= 5
REFBUF_CODE ?= 40
REFBUF_RUNS = build/runs/refbuf
REFBUF_SET = --param band=$(REFBUF_BAND) --param code=$(REFBUF_CODE)

.PHONY: refstop window refbuf_levels

refstop:
	mkdir -p $(REFBUF_RUNS)
	$(PYTHON) sim/run.py benches/refstop.sp --corner $(CORNER) $(REFBUF_SET) \
		--out $(REFBUF_RUNS)/refstop_$(CORNER) > $(REFBUF_RUNS)/refstop_$(CORNER).log
	sed -n '/^results/,$$p' $(REFBUF_RUNS)/refstop_$(CORNER).log | grep ' = '

window:
	mkdir -p $(REFBUF_RUNS)
	$(PYTHON) sim/run.py benches/window.sp --corner $(CORNER) $(REFBUF_SET) \
		--out $(REFBUF_RUNS)/window_$(CORNER) > $(REFBUF_RUNS)/window_$(CORNER).log
	sed -n '/^results/,$$p' $(REFBUF_RUNS)/window_$(CORNER).log | grep ' = '

# free-running ring, so any band and code will do
refbuf_levels:
	mkdir -p $(REFBUF_RUNS)
	$(PYTHON) sim/run.py benches/refbuf_levels.sp --corner $(CORNER) $(REFBUF_SET) \
		--out $(REFBUF_RUNS)/levels_$(CORNER) > $(REFBUF_RUNS)/levels_$(CORNER).log
	sed -n '/^results/,$$p' $(REFBUF_RUNS)/levels_$(CORNER).log | grep ' = '
