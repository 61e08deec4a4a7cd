PYTHON ?= python3
SIGNOFF ?= signoff
# The ten whole-macro runs, of about an hour each, set the run time. With more jobs than cores they
# all start at once instead of in two waves.
JOBS ?= $(shell expr $$(nproc) + 4)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
ENGINE := build/rtl/pitram_cal.vvp
GATES := build/rtl/pitram_cal_gates.sp
RTL := rtl/pitram_cal.sv rtl/pitram_cal_cosim.sv

.PHONY: all engine generated sizing test pytest signoff typical calibrate-raised cpu-time clean

# WHOLE MACRO AT TYPICAL
all: engine
	$(SIGNOFF) sim signoff/pitram.toml function calibrate --corner tt --out build/typical -j 2

# ENGINE
# The behavioural engine runs under d_cosim in the whole-macro benches; its synthesised gates stand in
# the power and standby benches.
engine: $(ENGINE) $(GATES)

$(ENGINE): $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -s pitram_cal_cosim -o $@ $(RTL)

$(GATES): rtl/pitram_cal.sv rtl/synth_engine.tcl
	mkdir -p $(dir $@)
	yosys -q -l build/rtl/synth_engine.log -c rtl/synth_engine.tcl

# GENERATED SOURCES
generated:
	$(PYTHON) cells/make_array.py
	$(PYTHON) benches/make_stimulus.py

sizing:
	$(PYTHON) sizing/sweep.py

# TESTS
test: engine pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: engine
	@for config in $(CONFIGS); do \
		echo "== $(SIGNOFF) run $$config"; \
		$(SIGNOFF) run $$config -j $(JOBS) || exit 1; \
	done
	@echo "== signoff/pending"
	@cat signoff/pending

# RECORDED RUNS
# The weak cell of the calibrate row has a lowered threshold on the pull-down of its 1 side: normal read
# current, flipped by a long read. This run raises the other pull-down's threshold instead, which also
# cuts the read current. That shift has a window at tt, ff and fs, but none at ss and sf.
calibrate-raised: engine
	mkdir -p build/recorded/calibrate-raised
	$(SIGNOFF) sim signoff/pitram.toml calibrate --corner tt --out build/recorded/calibrate-raised \
		-D calibrate_args="--device XPDL --sign +"

cpu-time: engine
	@for corner in tt ss; do \
		start=$$(date +%s); \
		$(SIGNOFF) sim signoff/pitram.toml calibrate --corner $$corner --out build/cpu-time/$$corner -j 1 >/dev/null; \
		echo "calibrate at $$corner: $$(( $$(date +%s) - start )) s on one thread"; \
	done

clean:
	rm -rf build
