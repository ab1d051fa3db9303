# drawn TDC: layout, extraction, picture

TDC_GDS = build/gds/tdc.gds
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: tdc_gds tdc_extract tdc_png

tdc_gds:
	$(KLAYOUT_PYTHON) layout/tdc.py $(TDC_GDS)

# build/extracted/tdc.spice, which sim/run.py takes in place of blocks/tdc.spice
tdc_extract: tdc_gds
	signoff extract signoff/tutvane_tdc.toml tdc --out build/signoff/tdc_extract

tdc_png: tdc_gds
	$(KLAYOUT_PYTHON) layout/tdc_png.py $(TDC_GDS) doc/tdc_layout.png

# Every deck that sim/run.py prepares holds the extracted TDC, and the sign-off extracts the GDS itself.
loop loop_carry model model_params cosim_smoke gate gate_load gate_reset line_bands ring_speed line_slowest dac_bias \
	dac_startup dac_settle refstop window div8_window refbuf_levels inject inject_late trim_search loop_zero \
	refbuf_crossings line_crossings dac_settle_cases dac_settle_carry: tdc_extract
signoff: tdc_gds
