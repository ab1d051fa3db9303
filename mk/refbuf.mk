# Reference buffer and divider benches (schematic)
# The band and code put the ring near 800 MHz at tt; pick them again when the line or DAC moves.
REFBUF_BAND ?= 4
REFBUF_CODE ?= 70
REFBUF_RUNS = build/runs/refbuf
REFBUF_SET = --param band=$(REFBUF_BAND) --param code=$(REFBUF_CODE)

.PHONY: refstop window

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
