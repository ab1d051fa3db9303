# Reference buffer, multiplexer and divider benches (schematic)
# Band and code near 800 MHz in the core at each corner; pick them again when the line or DAC moves.
BAND_tt = 4
CODE_tt = 71
BAND_ss_hot = 7
CODE_ss_hot = 23
BAND_ss_cold = 6
CODE_ss_cold = 81
BAND_ff_cold = 2
CODE_ff_cold = 56
BAND_ff_hot = 3
CODE_ff_hot = 51
BAND_ff_hot_lowv = 4
CODE_ff_hot_lowv = 45
BAND_ss_cold_lowrc = 6
CODE_ss_cold_lowrc = 65
BAND_ss_hot_lowrc = 7
CODE_ss_hot_lowrc = 10
BAND_ff_cold_highrc = 2
CODE_ff_cold_highrc = 70
BAND_ff_hot_highrc = 3
CODE_ff_hot_highrc = 55
REFBUF_BAND ?= $(or $(BAND_$(CORNER)),4)
REFBUF_CODE ?= $(or $(CODE_$(CORNER)),71)
REFBUF_RUNS = build/runs/refbuf
REFBUF_SET = --param band=$(REFBUF_BAND) --param code=$(REFBUF_CODE)

.PHONY: refstop window div8_window refbuf_levels inject inject_late trim_search loop_zero refbuf_crossings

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

# the divider alone on an 800 MHz clock with starved edges
div8_window:
	mkdir -p $(REFBUF_RUNS)
	$(PYTHON) sim/run.py benches/div8_window.sp --corner $(CORNER) \
		--out $(REFBUF_RUNS)/div8_window_$(CORNER) > $(REFBUF_RUNS)/div8_window_$(CORNER).log
	sed -n '/^results/,$$p' $(REFBUF_RUNS)/div8_window_$(CORNER).log | grep ' = '

# free-running ring, so any band and code will do
refbuf_levels:
	mkdir -p $(REFBUF_RUNS)
	$(PYTHON) sim/run.py benches/refbuf_levels.sp --corner $(CORNER) $(REFBUF_SET) \
		--out $(REFBUF_RUNS)/levels_$(CORNER) > $(REFBUF_RUNS)/levels_$(CORNER).log
	sed -n '/^results/,$$p' $(REFBUF_RUNS)/levels_$(CORNER).log | grep ' = '

# reference at set offsets from the ring's eighth edge, one line a cycle
inject:
	mkdir -p $(REFBUF_RUNS)
	$(PYTHON) sim/run.py benches/inject.sp --corner $(CORNER) $(REFBUF_SET) \
		--out $(REFBUF_RUNS)/inject_$(CORNER) > $(REFBUF_RUNS)/inject_$(CORNER).log
	grep -E '^(cycle|  open_ps|  mux_close_ps)' $(REFBUF_RUNS)/inject_$(CORNER).log
	sed -n '/^results/,$$p' $(REFBUF_RUNS)/inject_$(CORNER).log | grep ' = '

# a reference step 300 ps late after two clean cycles, as the loop bench's step
inject_late:
	mkdir -p $(REFBUF_RUNS)
	$(PYTHON) sim/run.py benches/inject.sp --corner $(CORNER) $(REFBUF_SET) --param o3=-300p --param o4=0 \
		--param edges=4 --out $(REFBUF_RUNS)/inject_late_$(CORNER) > $(REFBUF_RUNS)/inject_late_$(CORNER).log
	grep -E '^(cycle|  open_ps|  mux_close_ps)' $(REFBUF_RUNS)/inject_late_$(CORNER).log
	sed -n '/^results/,$$p' $(REFBUF_RUNS)/inject_late_$(CORNER).log | grep ' = '

# trim search on the calibration path, then the loop's error at the threshold with that trim
trim_search:
	mkdir -p $(REFBUF_RUNS)
	$(PYTHON) sim/run.py benches/trim_search.sp --corner $(CORNER) $(REFBUF_SET) \
		--out $(REFBUF_RUNS)/trim_search_$(CORNER) > $(REFBUF_RUNS)/trim_search_$(CORNER).log
	grep -E '^conversion' $(REFBUF_RUNS)/trim_search_$(CORNER).log
	sed -n '/^results/,$$p' $(REFBUF_RUNS)/trim_search_$(CORNER).log | grep ' = '

loop_zero: trim_search
	$(PYTHON) sim/run.py benches/loop_zero.sp --corner $(CORNER) $(REFBUF_SET) \
		--param trim=$$(sed -n 's/^trim_code = //p' $(REFBUF_RUNS)/trim_search_$(CORNER).log) \
		--out $(REFBUF_RUNS)/loop_zero_$(CORNER) > $(REFBUF_RUNS)/loop_zero_$(CORNER).log
	grep -E '^cycle' $(REFBUF_RUNS)/loop_zero_$(CORNER).log
	sed -n '/^results/,$$p' $(REFBUF_RUNS)/loop_zero_$(CORNER).log | grep ' = '

# shortest bench of the reference buffer, TDC, divider and clock gate at the crossings of sim/corner.py
CROSSINGS = ff_hot_lowv ss_cold_lowrc ss_hot_lowrc ff_cold_highrc ff_hot_highrc

refbuf_crossings:
	for corner in $(CROSSINGS); do \
		$(MAKE) --no-print-directory window div8_window gate gate_reset trim_search CORNER=$$corner && \
		$(MAKE) --no-print-directory tdc_tap CORNER=$$corner || exit 1; \
	done
