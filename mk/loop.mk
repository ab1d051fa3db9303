# Closed loop on transistors with the logic in d_cosim

.PHONY: loop loop_carry

# Reads a loop log: the codes held in lock (printed), and a failure when dj_pp_ps is missing or over
# 60 ps or, with -v need="A B", when a code of the list was never held in lock.
LOCK_CHECK = awk -v need="$(1)" '/^cycle .* locked 1/ { for (i = 1; i < NF; i++) if ($$i == "code") held[$$(i + 1)] = 1 } \
	/^dj_pp_ps = / { dj = $$3; found = 1 } \
	END { codes = ""; for (code in held) codes = codes " " code; print "codes_in_lock =" codes; \
	n = split(need, wanted, " "); for (k = 1; k <= n; k++) if (!(wanted[k] in held)) { print "code " wanted[k] " is not held in lock"; exit 1 } \
	if (!found) { print "no dj_pp_ps"; exit 1 } \
	if (dj > 60) { print "dj_pp_ps " dj " ps is over 60 ps"; exit 1 } }' $(2)

loop: setup cosim
	$(PYTHON) sim/loop.py --corner $(CORNER) --ref-mhz $(or $(REF_MHZ),100)

# Closed loop held 30 cycles on the DAC's major carry: ss_cold at 80.5 MHz locks band 5 on codes
# 63 and 64, with the gains that the slope count sets there. It fails unless both codes are held in
# lock and dj_pp_ps stays within the specification's 60 ps.
CARRY_RUN = build/runs/loop/carry_ss_cold

loop_carry: setup cosim
	mkdir -p $(dir $(CARRY_RUN))
	$(PYTHON) sim/loop.py --corner ss_cold --ref-mhz 80.5 --band 5 --preset 49 --trim 3 --ki-acq 10 \
		--ki-fine 13 --scale 7 --hold 30 --no-step --out $(CARRY_RUN) > $(CARRY_RUN).log 2>&1; \
		status=$$?; cat $(CARRY_RUN).log; test $$status -eq 0
	$(call LOCK_CHECK,63 64,$(CARRY_RUN).log)

# Closed loop at a 75 MHz reference held 30 cycles after lock, at ss_cold (band 5) and ff_cold (band 0),
# where one DAC code is a large share of the 60 ps budget. Band, preset, trim and gains come from the
# block benches as in make loop, except in ss_cold_trim5, which writes trim 5 with band 5, preset 27
# and the gains of the slope count, a zero that falls on code 35, and holds 60 cycles, over which the
# ring's period drifts across that code. Each prints the codes held in lock and fails when dj_pp_ps
# is over 60 ps. `make -j3 loop_75` runs all three at once.
LOOP_75_RUNS = build/runs/loop/75mhz
LOOP_75_CASES = ss_cold ff_cold ss_cold_trim5
LOOP_75_ARGS_ss_cold = --corner ss_cold
LOOP_75_ARGS_ff_cold = --corner ff_cold
LOOP_75_ARGS_ss_cold_trim5 = --corner ss_cold --band 5 --preset 27 --trim 5 --ki-acq 10 --ki-fine 8 --scale 4
LOOP_75_HOLD_ss_cold_trim5 = 60

.PHONY: loop_75 $(addprefix loop_75_,$(LOOP_75_CASES))

loop_75: $(addprefix loop_75_,$(LOOP_75_CASES))

# One held loop case: $(1) the run folder's parent, $(2) the case, $(3) sim/loop.py's arguments
HELD_LOOP = mkdir -p $(1); $(PYTHON) sim/loop.py $(3) --no-step --out $(1)/$(2) > $(1)/$(2).log 2>&1; \
	status=$$?; cat $(1)/$(2).log; test $$status -eq 0

$(addprefix loop_75_,$(LOOP_75_CASES)): loop_75_%: setup cosim tdc_extract
	$(call HELD_LOOP,$(LOOP_75_RUNS),$*,$(LOOP_75_ARGS_$*) --ref-mhz 75 --hold $(or $(LOOP_75_HOLD_$*),30))
	$(call LOCK_CHECK,,$(LOOP_75_RUNS)/$*.log)

# Closed loop at references between 75 and 100 MHz, held 30 cycles after lock as in loop_75: ss_cold
# at 85 MHz and ff_cold at 82.5 MHz, where a code is about 42 and 45 ps of eight-period error, tt at
# 87.5 MHz (about 39 ps), and ff_hot at 75 MHz (about 28 ps, where the slope count gives 12, next to
# the smallest ki_fine kept above half a code, and is held at 8). `make -j4 loop_refs` runs all four at once.
LOOP_REFS_RUNS = build/runs/loop/refs
LOOP_REFS_CASES = ss_cold_85 ff_cold_82.5 tt_87.5 ff_hot_75
LOOP_REFS_ARGS_ss_cold_85 = --corner ss_cold --ref-mhz 85
LOOP_REFS_ARGS_ff_cold_82.5 = --corner ff_cold --ref-mhz 82.5
LOOP_REFS_ARGS_tt_87.5 = --corner tt --ref-mhz 87.5
LOOP_REFS_ARGS_ff_hot_75 = --corner ff_hot --ref-mhz 75

.PHONY: loop_refs $(addprefix loop_refs_,$(LOOP_REFS_CASES))

loop_refs: $(addprefix loop_refs_,$(LOOP_REFS_CASES))

$(addprefix loop_refs_,$(LOOP_REFS_CASES)): loop_refs_%: setup cosim tdc_extract
	$(call HELD_LOOP,$(LOOP_REFS_RUNS),$*,$(LOOP_REFS_ARGS_$*) --hold 30)
	$(call LOCK_CHECK,,$(LOOP_REFS_RUNS)/$*.log)
