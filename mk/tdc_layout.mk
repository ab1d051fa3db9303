# drawn TDC: layout, picture

TDC_GDS = build/gds/tdc.gds
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: tdc_gds tdc_png

tdc_gds:
	$(KLAYOUT_PYTHON) layout/tdc.py $(TDC_GDS)

tdc_png: tdc_gds
	$(KLAYOUT_PYTHON) layout/tdc_png.py $(TDC_GDS) doc/tdc_layout.png
