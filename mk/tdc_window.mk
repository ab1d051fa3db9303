# TDC reading outside the select window (schematic)

TDC_WINDOW_RUN = build/runs/fold/tdc_window_$(CORNER)

.PHONY: tdc_window

tdc_window:
	mkdir -p build/runs/fold
	$(PYTHON) sim/run.py benches/tdc_window.sp --corner $(CORNER) --out $(TDC_WINDOW_RUN) > $(TDC_WINDOW_RUN).log
	sed -n '/^results/,$$p' $(TDC_WINDOW_RUN).log | grep -E '^(start_lead|count|q8|monotonic)'
