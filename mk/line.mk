# Delay line and DAC benches
CORNER ?= tt
LINE_RUNS = build/runs/line
DAC_RUNS = build/runs/dac

.PHONY: line_bands ring_speed line_slowest dac_bias

line_bands:
	python3 sim/run.py benches/line_bands.sp --corner $(CORNER) --out $(LINE_RUNS)/line_bands_$(CORNER)

ring_speed:
	python3 sim/run.py benches/ring_speed.sp --corner $(CORNER) --out $(LINE_RUNS)/ring_speed_$(CORNER)

line_slowest:
	python3 sim/run.py benches/line_slowest.sp --corner $(CORNER) --out $(LINE_RUNS)/line_slowest_$(CORNER)

dac_bias:
	python3 sim/run.py benches/dac_bias.sp --corner $(CORNER) --out $(DAC_RUNS)/dac_bias_$(CORNER)
