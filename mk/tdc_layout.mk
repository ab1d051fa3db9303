# drawn TDC: layout, picture

TDC_GDS = build/gds/tdc.gds
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: tdc_gds tdc_png

tdc_gds:
	$(KLAYOUT_PYTHON) layout/tdc.py $(TDC_GDS)
