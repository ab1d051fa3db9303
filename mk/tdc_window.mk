# TDC reading outside the select window (schematic)

TDC_WINDOW_RUN = build/runs/fold/tdc_window_$(CORNER)

.PHONY: tdc_window

# with the trim that the search finds on the calibration path at this corner
tdc_window: trim_search
	mkdir -p build/runs/fold
	$(PYTHON) sim/run.py benches/tdc_window.sp --corner $(CORNER) \
		--param code=$$(sed -n 's/^trim_code = //p' $(REFBUF_RUNS)/trim_search_$(CORNER).log) \
		--out $(TDC_WINDOW_RUN) > $(TDC_WINDOW_RUN).log
	sed -n '/^results/,$$p' $(TDC_WINDOW_RUN).log | grep -E '^(start_lead|count|q8|monotonic)'
