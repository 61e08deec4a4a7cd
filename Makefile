PYTHON ?= python3
SIGNOFF ?= signoff
# Five whole-macro runs of over an hour set the run time, one ngspice thread each. With more jobs than
# cores every one of them slows, so signoff gets one job a core.
JOBS ?= $(shell nproc)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
ENGINE := build/rtl/pitram_cal.vvp
GATES := build/rtl/pitram_cal_gates.sp
RTL := rtl/pitram_cal.sv rtl/pitram_cal_cosim.sv
PACKAGES := build/python-packages.stamp
GDS := build/layout/pitram_array.gds

.PHONY: all setup engine layout generated sizing test pytest signoff calibrate-raised cpu-time options-compare read-mismatch crossing plots clean

# WHOLE MACRO AT TYPICAL
all: setup
	@echo "== function bench at tt: weak-cell window (about a minute), then one whole-macro transient of"
	@echo "   1,285 ns on one thread (about 75 minutes); results in build/typical/spec/function/tt"
	$(SIGNOFF) sim signoff/pitram.toml function --corner tt --out build/typical

# SET-UP
# The Python packages, the engine for d_cosim and its gates, and the drawn array. signoff extracts the
# array when a bench needs it.
setup: $(PACKAGES) engine $(GDS)

$(PACKAGES): requirements.txt
	mkdir -p $(dir $@)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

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

# DRAWN ARRAY
layout: $(PACKAGES)
	$(PYTHON) layout/pitram_array.py
	$(PYTHON) layout/rules.py

$(GDS): layout/pitram_array.py layout/rules.py $(PACKAGES)
	$(MAKE) layout

# GENERATED SOURCES
generated:
	$(PYTHON) cells/make_array.py
	$(PYTHON) benches/make_stimulus.py

sizing:
	$(PYTHON) sizing/sweep.py

# TESTS
test: setup pytest signoff

pytest: $(PACKAGES)
	$(PYTHON) -m pytest -q tests

signoff: setup layout
	@for config in $(CONFIGS); do \
		echo "== $(SIGNOFF) run $$config"; \
		$(SIGNOFF) run $$config -j $(JOBS) || exit 1; \
	done
	@echo "== signoff/pending"
	@cat signoff/pending

# RECORDED RUNS
# The weak cell of the function run has a lowered threshold on the pull-down of its 1 side: normal read
# current, flipped by a long read. This run raises the other pull-down's threshold instead, which also
# cuts the read current. That shift has a window at tt, ff and fs, but none at ss and sf.
calibrate-raised: setup
	mkdir -p build/recorded/calibrate-raised
	$(SIGNOFF) sim signoff/pitram.toml function --corner tt --out build/recorded/calibrate-raised \
		-D function_args="--device XPDL --sign +"

# The calibration plot, from the raw file of the function run at tt that make writes.
plots: $(PACKAGES)
	$(PYTHON) doc/plot_calibration.py build/typical/spec/function/tt/function.raw \
		--title "function bench at tt, extracted array"

# The bar is 1.5 s of CPU per simulated ns for a whole-macro run at tt on one thread. The run is the chosen
# side of options-compare.
cpu-time: build/recorded/options/chosen.log
	@cat $<

# S3: DONE of column 0 ends every read. The read bench at ss over 20 fixed-seed mismatch samples prints the
# worst time from any column's latch decision to precharge returning (sense_margin_ps).
read-mismatch: setup
	$(SIGNOFF) sim signoff/pitram.toml read --corner ss --samples 20 -j 4 --out build/recorded/read-mismatch

# The function bench at the whole-macro options of benches/macro_options.inc against gear at reltol 1e-4.
# The two runs are independent, so make -j 2 runs them side by side. The tight one takes about three times
# the CPU of the other.
options-compare: build/recorded/options/chosen.log build/recorded/options/tight.log
	$(PYTHON) scripts/compare_runs.py --vdd 1.2 build/recorded/options/chosen/spec/function/tt \
		build/recorded/options/tight/spec/function/tt_tight_1.0

# Each log is written beside its target and moved in place only when the run passed, so a failed run
# leaves its .tmp to read and is run again by the next make.
build/recorded/options/chosen.log: setup
	mkdir -p $(dir $@)
	$(PYTHON) scripts/cpu_time.py --stimulus benches/function_stimulus.inc --name "function at tt" -- \
		$(SIGNOFF) sim signoff/pitram.toml function --corner tt --out build/recorded/options/chosen > $@.tmp
	mv $@.tmp $@

build/recorded/options/tight.log: setup
	mkdir -p $(dir $@)
	$(SIGNOFF) sim signoff/pitram.toml function --corner tt --at tight=1 --out build/recorded/options/tight > $@.tmp 2>&1
	mv $@.tmp $@

# A cell that passes the margin read at one condition must not flip on a long read at another. One
# signoff run a condition, two at a time, then the table of escape windows. About an hour on two cores.
CROSSING_RUNS = $(shell $(PYTHON) scripts/crossing.py conditions)
CROSSING_JOBS ?= 2

crossing:
	rm -rf build/crossing/runs
	mkdir -p build/crossing/runs
	-$(MAKE) -k -j $(CROSSING_JOBS) $(addprefix build/crossing/runs/,$(addsuffix .log,$(CROSSING_RUNS)))
	$(PYTHON) scripts/crossing.py table build/crossing/runs --out build/crossing/table.md

build/crossing/runs/%.log:
	$(SIGNOFF) sim signoff/pitram.toml crossing --corner $(word 1,$(subst _, ,$*)) \
		--at vdd=$(word 2,$(subst _, ,$*)) --at temp=$(word 3,$(subst _, ,$*)) \
		--out build/crossing/runs/$* > $@ 2>&1

clean:
	rm -rf build
