PYTHON ?= python3
SIGNOFF ?= signoff
# Five whole-macro runs of over an hour set the run time, one ngspice thread each. With more jobs than
# cores every one of them slows, so the two signoff runs of make signoff share one job a core.
JOBS ?= $(shell nproc)
MACRO_CONFIG := signoff/pitram.toml
BLOCK_CONFIGS := $(filter-out %.limits.toml $(MACRO_CONFIG),$(wildcard signoff/*.toml))
ENGINE := build/rtl/pitram_cal.vvp
GATES := build/rtl/pitram_cal_gates.sp
RTL := rtl/pitram_cal.sv rtl/pitram_cal_cosim.sv
PACKAGES := build/python-packages.stamp
LEAVES := pitram_precharge pitram_writedrv pitram_sa pitram_dout
GDS := build/layout/pitram_array.gds $(addprefix build/layout/,$(addsuffix .gds,$(LEAVES)))
FLOW_NETLIST := build/flow/pitram_cal_routed.sp
FLOW_SOURCES := rtl/pitram_cal.sv rtl/pitram_cal_clock_gate_sg13g2.v $(wildcard flow/*.mk flow/*.sdc flow/*.tcl flow/*.sh) flow/routed_netlist.py

.PHONY: all setup engine flow layout generated sizing test pytest signoff calibrate-raised cold-calibration boost cpu-time options-compare read-mismatch crossing over-rejection access-temperature plots datasheet model-runs rail-levels clean

# WHOLE MACRO AT TYPICAL
all: setup
	@echo "== function bench at tt: weak-cell window (about a minute), then one whole-macro transient of"
	@echo "   1,285 ns on one thread (about 75 minutes); results in build/typical/spec/function/tt"
	$(SIGNOFF) sim signoff/pitram.toml function --corner tt --out build/typical

# SET-UP
# The Python packages, the engine for d_cosim and its gates, the routed engine, and the drawn array and
# column leaves. signoff extracts them when a bench needs them.
setup: $(PACKAGES) engine flow $(GDS)

$(PACKAGES): requirements.txt
	mkdir -p $(dir $@)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# ENGINE
# The behavioural engine runs under d_cosim in the whole-macro benches. The routed engine, with its wire
# load, stands in the power and standby benches, and the flow bench reads its reports.
engine: $(ENGINE) $(GATES)

$(ENGINE): $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -s pitram_cal_cosim -o $@ $(RTL)

$(GATES): rtl/pitram_cal.sv rtl/pitram_cal_clock_gate_sg13g2.v rtl/synth_engine.tcl
	mkdir -p $(dir $@)
	yosys -q -l build/rtl/synth_engine.log -c rtl/synth_engine.tcl

# ENGINE FLOW
# The engine through ORFS on ihp-sg13g2, about a minute and a half on two cores.
flow: $(FLOW_NETLIST)

$(FLOW_NETLIST): $(FLOW_SOURCES) $(GATES)
	bash flow/run.sh

# DRAWN ARRAY AND COLUMN LEAVES
layout: $(PACKAGES)
	$(PYTHON) layout/pitram_array.py
	$(PYTHON) layout/rules.py
	@for leaf in $(LEAVES); do \
		echo "$(PYTHON) layout/$$leaf.py"; \
		$(PYTHON) layout/$$leaf.py || exit 1; \
		$(PYTHON) layout/rules.py build/layout/$$leaf.gds --cell $$leaf || exit 1; \
	done

$(GDS) &: layout/pitram_array.py $(addprefix layout/,$(addsuffix .py,$(LEAVES))) layout/rules.py $(PACKAGES)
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

# The macro's run is bound by its slowest whole-macro run, during which only the five function runs and
# the power run are long: its other benches fit in one job beside them. The block configurations (the
# array and the four column leaves, about 22 minutes on one job) take the last core, one after the
# other, beside the macro's run, and their output is printed when the macro's run has ended. Each
# run gives its own verdict, and any that fails fails the target.
signoff: setup layout
	@mkdir -p build/signoff-logs
	@rm -f build/signoff-logs/*.log build/signoff-logs/failed
	@( for config in $(BLOCK_CONFIGS); do \
		$(SIGNOFF) run $$config -j 1 > build/signoff-logs/$$(basename $$config .toml).log 2>&1 \
			|| echo $$config >> build/signoff-logs/failed; \
	done ) & blocks=$$!; \
	jobs=$$(( $(JOBS) > 2 ? $(JOBS) - 1 : 1 )); \
	echo "== $(SIGNOFF) run $(MACRO_CONFIG) -j $$jobs, beside the block configurations on one job"; \
	$(SIGNOFF) run $(MACRO_CONFIG) -j $$jobs; macro=$$?; \
	wait $$blocks; \
	for config in $(BLOCK_CONFIGS); do \
		echo "== $(SIGNOFF) run $$config -j 1"; \
		cat build/signoff-logs/$$(basename $$config .toml).log || echo "no log for $$config" >> build/signoff-logs/failed; \
	done; \
	if [ $$macro -ne 0 ]; then echo "signoff failed: $(MACRO_CONFIG)"; exit 1; fi; \
	if [ -s build/signoff-logs/failed ]; then echo "signoff failed:"; cat build/signoff-logs/failed; exit 1; fi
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

# Calibration in the cold, use when hot: at ff and 1.32 V the macro calibrates at -40 C with a weak cell
# that holds on a normal read there but flips on one at 125 C. The margin read must still send its partition
# to VDDH, and every read must be right. One whole-macro run of about an hour.
cold-calibration: setup
	mkdir -p build/recorded/cold-calibration
	$(SIGNOFF) sim signoff/pitram.toml function --corner ff --at vdd=1.32 --at temp=-40 \
		--out build/recorded/cold-calibration -D function_args="--flip-temp 125"

# The boosted wordline in a margin read at ss and ff: its level at the end of the stress and the charge the
# driver pushes back into VDDL (margin_read bench, nominal cell).
boost:
	for corner in ss ff; do \
		$(SIGNOFF) sim signoff/pitram.toml margin_read --corner $$corner --out build/recorded/boost/$$corner || exit 1; \
	done

# PLOTS AND DATASHEET
# The calibration plot comes from the raw file of the function run at tt that make writes, the access
# plot from make access-temperature, and the model plots and the datasheet's table of rows from the last
# make test (build/signoff/pitram).
MODEL_CORNERS := tt ss ff sf fs
MODEL_RUNS := $(addprefix build/signoff/pitram/spec/model/,$(MODEL_CORNERS))
RUN_NAME ?= make test

plots: $(PACKAGES)
	$(PYTHON) doc/plot_calibration.py build/typical/spec/function/tt/function.raw \
		--title "function bench at tt, extracted array"
	$(PYTHON) doc/plot_access.py $(addprefix build/recorded/access-temperature/,$(ACCESS_CORNERS)) \
		--title "read bench, extracted array, VDD of each corner, partition on VDDL (make access-temperature)"
	$(PYTHON) doc/plot_model.py $(MODEL_RUNS) --corner tt --name "$(RUN_NAME)"
	$(PYTHON) layout/plot_layout.py --columns --out doc/layout.png --dpi 100

datasheet: $(PACKAGES)
	$(PYTHON) doc/datasheet_rows.py build/signoff/pitram/spec/values.csv --update doc/datasheet.md \
		--run "$(RUN_NAME)"

# MARGIN MODEL
# The model bench at the five corners one after the other, about 2.6 minutes of CPU each, and the rail
# levels of a 64 x 64 array in 16 partitions chosen from the fs run by dynamic programming.
model-runs: setup
	for corner in $(MODEL_CORNERS); do \
		$(SIGNOFF) sim signoff/pitram.toml model --corner $$corner --out build/recorded/model/$$corner || exit 1; \
	done

rail-levels: $(PACKAGES)
	$(PYTHON) model/rail_levels.py build/recorded/model/fs/spec/model/fs/model.json --levels 3 --target 0.999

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

# The read bench at five temperatures for each of three corners, for the datasheet's access plot. About
# seven minutes a corner on three cores.
ACCESS_CORNERS ?= ss tt ff

access-temperature: setup
	mkdir -p build/recorded/access-temperature
	for corner in $(ACCESS_CORNERS); do \
		$(SIGNOFF) sim signoff/pitram.toml read --corner $$corner --at temp=-40,0,27,85,125 -j 3 \
			--out build/recorded/access-temperature/$$corner > build/recorded/access-temperature/$$corner.log || exit 1; \
	done

# A cell that passes the margin read at one corner of the supply and temperature range must not flip on a
# long read at another. One signoff run for each of the 20 conditions (four corners of the range at five
# processes), two at a time, then the table of the 60 escape windows, which fails at -10 mV or above. Each
# condition takes about 24 minutes of one core; make crossing CROSSING_JOBS=4 took about 100 minutes on
# a machine shared with other runs.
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

# V5: over-rejection of nominal cells. At each corner 80 fixed-seed mismatch samples of a nominal cell get
# their margin-read limit bisected as a pull-down threshold shift (a reduced deck with the control edges of
# the full margin read), then the mean, sigma with its 95 % interval, the false-reject probability of one
# cell at the interval's upper end and the fraction of 64-cell partitions left on VDDL. The table adds the
# model's cell standby for that fraction, from make model-runs. About 2,700 s of CPU a corner (tt).
OVER_REJECT_CORNERS ?= tt ss ff sf fs
OVER_REJECT_JOBS ?= 4

over-rejection: setup
	mkdir -p build/recorded/over-rejection
	for corner in $(OVER_REJECT_CORNERS); do \
		$(SIGNOFF) sim signoff/pitram.toml over_reject --corner $$corner --out build/recorded/over-rejection/$$corner \
			-D over_reject_args="--jobs $(OVER_REJECT_JOBS)" > build/recorded/over-rejection/$$corner.log || exit 1; \
	done
	$(PYTHON) scripts/over_reject_table.py build/recorded/over-rejection build/recorded/model \
		--out build/recorded/over-rejection/table.txt

clean:
	rm -rf build
