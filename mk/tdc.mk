# tdc benches, one corner a run

TDC_RUNS = build/runs/tdc

.PHONY: tdc_tap tdc_transfer tdc_offset

tdc_tap:
	python3 sim/run.py benches/tdc_tap.sp --corner $(CORNER) --out $(TDC_RUNS)/tap_$(CORNER)

tdc_transfer:
	python3 sim/run.py benches/tdc_transfer.sp --corner $(CORNER) --out $(TDC_RUNS)/transfer_$(CORNER)

# 5 ps steps across +-100 ps, to place the centre threshold finely
tdc_offset:
	python3 sim/run.py benches/tdc_transfer.sp --corner $(CORNER) --param step=5p --out $(TDC_RUNS)/offset_$(CORNER)
