# tdc benches, one corner a run

TDC_RUNS = build/runs/tdc

.PHONY: tdc_tap tdc_transfer tdc_offset

tdc_tap: tdc_extract
	python3 sim/run.py benches/tdc_tap.sp --corner $(CORNER) --out $(TDC_RUNS)/tap_$(CORNER)

tdc_transfer: tdc_extract
	python3 sim/run.py benches/tdc_transfer.sp --corner $(CORNER) --out $(TDC_RUNS)/transfer_$(CORNER)

# 5 ps steps across +-100 ps, to place the centre threshold finely
tdc_offset: tdc_extract
	python3 sim/run.py benches/tdc_transfer.sp --corner $(CORNER) --param step=5p --out $(TDC_RUNS)/offset_$(CORNER)

.PHONY: tdc tdc_alone tdclin tdc_lock_current

# 20 mismatch samples at one corner on the extraction, each one ngspice run with its own trim search,
# on the core's calibration path (the models configuration's bench) or the TDC alone (the drawn
# block's own)
tdc: tdc_gds
	signoff sim signoff/tutvane.toml tdc --corner $(CORNER) --samples 20 --out $(TDC_RUNS)/offset20_$(CORNER)

tdc_alone: tdc_gds
	signoff sim signoff/tutvane_tdc.toml tdc --corner $(CORNER) --samples 20 --out $(TDC_RUNS)/alone20_$(CORNER)

tdclin: tdc_extract
	$(PYTHON) sim/tdc.py linearity --corner $(CORNER) --out $(TDC_RUNS)/linearity_$(CORNER)

# tap current at the lock codes that sim/tdc.py takes for its bias
TDC_LOCK_CODE_tt = 83
TDC_LOCK_CODE_ss_hot = 25
TDC_LOCK_CODE_ss_cold = 28
TDC_LOCK_CODE_ff_cold = 66
TDC_LOCK_CODE_ff_hot = 52

tdc_lock_current: tdc_extract
	python3 sim/run.py benches/tdc_lock_current.sp --corner $(CORNER) --param code=$(TDC_LOCK_CODE_$(CORNER)) \
		--out $(TDC_RUNS)/lock_current_$(CORNER) | grep -E '^(tap_current_ua|vtn_v|vtp_v|cpu_s) ='
