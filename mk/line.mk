# Delay line and DAC benches
CORNER ?= tt
LINE_RUNS = build/runs/line
DAC_RUNS = build/runs/line
CROSSINGS = ff_hot_lowv ss_cold_lowrc ss_hot_lowrc ff_cold_highrc ff_hot_highrc

.PHONY: line_bands ring_speed line_slowest dac_bias dac_startup dac_settle dac_settle_cases dac_settle_carry line_crossings

line_bands:
	python3 sim/run.py benches/line_bands.sp --corner $(CORNER) --param table=1 --out $(LINE_RUNS)/line_bands_$(CORNER)

# BAND and CODE pick another point than band 7 at code 127
ring_speed:
	python3 sim/run.py benches/ring_speed.sp --corner $(CORNER) $(if $(BAND),--param band=$(BAND)) \
		$(if $(CODE),--param code=$(CODE)) --out $(LINE_RUNS)/ring_speed_$(CORNER)

line_slowest:
	python3 sim/run.py benches/line_slowest.sp --corner $(CORNER) --out $(LINE_RUNS)/line_slowest_$(CORNER)

dac_bias:
	python3 sim/run.py benches/dac_bias.sp --corner $(CORNER) --out $(DAC_RUNS)/dac_bias_$(CORNER)

dac_startup:
	python3 sim/run.py benches/dac_startup.sp --corner $(CORNER) --out $(DAC_RUNS)/dac_startup_$(CORNER)

# Short benches of the line and DAC at the crossings beyond the five corners, one log a run
line_crossings: $(foreach c,$(CROSSINGS),$(foreach b,ring_speed line_slowest dac_bias dac_startup,$(LINE_RUNS)/crossings/$(b)_$(c).log))

$(LINE_RUNS)/crossings/%.log:
	mkdir -p $(dir $@)
	python3 sim/run.py benches/$(shell echo $* | sed -E 's/_(ff|ss)_.*//').sp \
		--corner $(shell echo $* | sed -E 's/.*_((ff|ss)_.*)/\1/') --out $(basename $@) > $@

# DAC code step with the ring running; BAND, CODE and STEP pick the case (band 7, code 15, one LSB)
dac_settle:
	python3 sim/run.py benches/dac_settle.sp --corner $(CORNER) $(if $(BAND),--param band=$(BAND)) \
		$(if $(CODE),--param code=$(CODE)) $(if $(STEP),--param step=$(STEP)) \
		$(if $(START),--param tstep=$(START)) $(if $(SPAN),--param span=$(SPAN)) \
		--out $(LINE_RUNS)/dac_settle_$(CORNER)_b$(or $(BAND),7)_c$(or $(CODE),15)_s$(or $(STEP),1)

# The loop's codes at ss_hot and tt by one and eight LSB, and code 0 in band 7 at every corner,
# each case as corner-band-code-step with one log a case
SETTLE_CASES = ss_hot-7-15-1 ss_hot-7-15-8 tt-4-69-1 tt-4-69-8 $(foreach c,tt ss_hot ss_cold ff_cold ff_hot,$(c)-7-0-1)

dac_settle_cases: $(foreach k,$(SETTLE_CASES),$(LINE_RUNS)/settle_cases/$(k).log)

$(LINE_RUNS)/settle_cases/%.log:
	mkdir -p $(dir $@)
	python3 sim/run.py benches/dac_settle.sp --corner $(word 1,$(subst -, ,$*)) --param band=$(word 2,$(subst -, ,$*)) \
		--param code=$(word 3,$(subst -, ,$*)) --param step=$(word 4,$(subst -, ,$*)) --out $(basename $@) > $@

# One-LSB steps to and fro across the carry into bit 5 and the major carry, against an
# ordinary step at 64/65, in band 5 at three corners. sim/settle.py prints the excess of each group
# of eight periods after the step over the settled step.
CARRY_CASES = $(foreach c,tt ss_cold ff_hot,$(foreach k,63-1 64--1 95-1 96--1 64-1 65--1,$(c)-5-$(k)))

dac_settle_carry: $(foreach k,$(CARRY_CASES),$(LINE_RUNS)/settle_carry/$(k).excess)
	@for k in $(CARRY_CASES); do printf '%s %s\n' $$k "$$(grep '^excess_ps' $(LINE_RUNS)/settle_carry/$$k.excess)"; done

$(LINE_RUNS)/settle_carry/%.excess:
	mkdir -p $(dir $@)
	python3 sim/run.py benches/dac_settle.sp --corner $(word 1,$(subst -, ,$*)) --param band=$(word 2,$(subst -, ,$*)) \
		--param code=$(word 3,$(subst -, ,$*)) --param step=$(subst _,-,$(word 4,$(subst -, ,$(subst --,-_,$*)))) \
		--param span=80n --out $(basename $@) > $(basename $@).log
	python3 sim/settle.py $(basename $@).log > $@
