# drawn TDC: layout, extraction, picture

TDC_GDS = build/gds/tdc.gds
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: tdc_gds tdc_extract tdc_png

tdc_gds:
	$(KLAYOUT_PYTHON) layout/tdc.py $(TDC_GDS)

# build/extracted/tdc.spice, the netlist that the TDC's own configuration simulates
tdc_extract: tdc_gds
	signoff extract signoff/tutvane_tdc.toml tdc --out build/signoff/tdc_extract

tdc_png: tdc_gds
	$(KLAYOUT_PYTHON) layout/tdc_png.py $(TDC_GDS) doc/tdc_layout.png

signoff: tdc_gds
