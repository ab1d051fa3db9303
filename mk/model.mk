# Real-number model around the logic: build, model bench, parameter set and logic bench
MODEL_REF_MHZ ?= 75 100
MODEL_DIR := build/model
MODEL_BIN := $(MODEL_DIR)/obj_dir/tutvane_model
MODEL_SOURCES := model/tutvane_analog.sv model/tutvane_model_tb.sv
MODEL_PARAMS := model/tutvane_tt.params

.PHONY: model model_build model_params logic_bench

model_build: $(MODEL_BIN)

# The logic's sources carry no timescale, which the model's delays need, so that warning is off.
$(MODEL_BIN): $(LOGIC_SOURCES) $(MODEL_SOURCES) mk/model.mk
	mkdir -p $(MODEL_DIR)
	cd $(MODEL_DIR) && env -u MAKEFLAGS -u MAKELEVEL $(VERILATOR) --binary --timing -j 2 -Wno-fatal \
	    -Wno-TIMESCALEMOD -Wno-WIDTHTRUNC -Wno-WIDTHEXPAND --top-module tutvane_model_tb -o tutvane_model \
	    $(abspath $(LOGIC_SOURCES) $(MODEL_SOURCES)) > verilator.log 2>&1 || { cat verilator.log; exit 1; }

model: setup model_build
	$(PYTHON) sim/model.py --corner $(CORNER) --ref-mhz "$(MODEL_REF_MHZ)"

# The logic bench's parameter set, from the block benches at tt; the file says how it was made.
model_params: setup
	$(PYTHON) sim/model.py --corner tt --params-only $(MODEL_PARAMS)

# Self-checking: the target fails unless every check passed and the reset test found no unknown output.
logic_bench: model_build
	mkdir -p $(MODEL_DIR)
	$(PYTHON) sim/model.py --logic-bench > $(MODEL_DIR)/logic_bench.log
	grep -E '^(note|fails|x_outputs|lor_periods)' $(MODEL_DIR)/logic_bench.log
	grep -qx 'fails = 0' $(MODEL_DIR)/logic_bench.log
	grep -qx 'x_outputs = 0' $(MODEL_DIR)/logic_bench.log

signoff: model_build
