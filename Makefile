SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TABLE := build/signoff/phase_shifter.sim.calibrate/spec/calibrate/tt/table.csv

.PHONY: all rtl layout png unit signoff test table crossings mismatch clean

all: rtl model

rtl: build/gain_lut.vvp

build/gain_lut.vvp: rtl/gain_lut.sv
	mkdir -p build
	iverilog -g2012 -o $@ $<

layout: build/layout/da_core.gds

build/layout/da_core.gds: layout/da_core.tcl
	mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/da_core.tcl </dev/null >build/layout.log 2>&1
	test -s $@ || (tail -20 build/layout.log; false)

# the picture in doc/ is committed; remake it after a change of the layout
png: build/layout/da_core.gds
	$${PYTHON_EXE:-python3} layout/render.py build/layout/da_core.gds doc/da_core.png 1600

unit:
	tclsh tests/all.tcl

signoff: rtl layout model
	set -e; for config in $(CONFIGS); do $(SIGNOFF) run $$config; done

test: rtl unit signoff

table: rtl layout model
	$(SIGNOFF) sim signoff/phase_shifter.toml calibrate --corner tt
	cat $(TABLE)

# behavioural model
VA_MODULES := $(patsubst model/%.va,build/model/%.osdi,$(wildcard model/*.va))

.PHONY: model model-records replay-temperature linearity-records

model: $(VA_MODULES)

build/model/%.osdi: model/%.va
	mkdir -p build/model
	openvaf $< -o $@

# Model records, run once outside CI. At each corner the model bench writes
# its tables, the record bench fills the model from them, and the
# transistors' calibration follows. Every run folder is copied out at once
# because the next corner's run clears it. A failed run keeps its log and
# its exit status in build/records.
RECORD_CORNERS := tt slow_cold fast_hot
RECORD_RUNS := build/signoff/model.sim

model-records: rtl layout model
	for corner in $(RECORD_CORNERS); do \
	    out=build/records/$$corner; \
	    rm -rf $$out; mkdir -p $$out; \
	    $(SIGNOFF) sim records/model.toml model --corner $$corner > $$out/model.txt 2>&1; \
	    echo "exit $$?" >> $$out/model.txt; \
	    cp $(RECORD_RUNS).model/spec/model/$$corner/*.csv $$out/; \
	    MODEL_TABLES=$(CURDIR)/$$out $(SIGNOFF) sim records/model.toml model_records --corner $$corner > $$out/model_records.txt 2>&1; \
	    echo "exit $$?" >> $$out/model_records.txt; \
	    cp $(RECORD_RUNS).model_records/spec/model_records/$$corner/band.csv $$out/model_band.csv; \
	    cp $(RECORD_RUNS).model_records/spec/model_records/$$corner/table.csv $$out/model_table.csv; \
	    $(SIGNOFF) sim records/model.toml calibrate --corner $$corner > $$out/calibrate.txt 2>&1; \
	    echo "exit $$?" >> $$out/calibrate.txt; \
	    cp $(RECORD_RUNS).calibrate/spec/calibrate/$$corner/table.csv $$out/calibrate_table.csv; \
	done; true
	tclsh records/report.tcl build/records > doc/model_records.rst

# The tt table replayed at -40 and 85 C, run once outside CI. Its figures
# go into the design notes by hand.
replay-temperature: rtl layout model
	mkdir -p build/records
	$(SIGNOFF) sim records/model.toml temperature --corner tt > build/records/temperature.txt 2>&1; \
	    echo "exit $$?" >> build/records/temperature.txt
	cat build/records/temperature.txt

# Linearity records, run once outside CI on the whole circuit at each
# corner: the trim of phase codes 0, 32 and 63, then a compression sweep and
# a two-tone run at each, and at slow_cold the fixed case. The run folder is
# copied out after each corner because the next one clears it. A failed run
# keeps its log, and the report lists it.
LINEARITY_CORNERS := tt slow_cold fast_hot
LINEARITY_PHASES ?= 0 32 63
LINEARITY_RUN := build/signoff/linearity.sim.linearity/spec/linearity

linearity-records: rtl layout model
	mkdir -p build/linearity
	git rev-parse --short HEAD > build/linearity/commit.txt
	git status --porcelain --untracked-files=no | grep -q . && echo dirty >> build/linearity/commit.txt; \
	    echo 'make linearity-records LINEARITY_CORNERS="$(LINEARITY_CORNERS)" LINEARITY_PHASES="$(LINEARITY_PHASES)"' > build/linearity/command.txt
	for corner in $(LINEARITY_CORNERS); do \
	    out=build/linearity/$$corner; \
	    rm -rf $$out; mkdir -p $$out; \
	    LINEARITY_PHASES="$(LINEARITY_PHASES)" /usr/bin/time -f "user %U system %S wall %e" -o $$out/time.txt \
	        $(SIGNOFF) sim records/linearity.toml linearity --corner $$corner > $$out/linearity.txt 2>&1; \
	    echo "exit $$?" >> $$out/linearity.txt; \
	    for file in $(LINEARITY_RUN)/$$corner/*.csv $(LINEARITY_RUN)/$$corner/*.log \
	        $(LINEARITY_RUN)/$$corner/*.sp $(LINEARITY_RUN)/$$corner/summary.txt; do \
	        test -f $$file && cp $$file $$out/; \
	    done; \
	done; true
	tclsh records/linearity_report.tcl build/linearity doc/linearity_records.rst

# Crossings of the supply, temperature and process ranges, run once outside
# CI. Each bench loops over the corners because its run folder is shared.
CROSSING_CORNERS := slow_hot fast_cold fast_hot_1v71 slow_cold_low_rc fast_hot_high_rc
CROSSING_BENCHES := varactor vtune_settle stage dnl calibrate

crossings: $(addprefix build/crossings/,$(addsuffix .done,$(CROSSING_BENCHES)))
	tclsh crossings/report.tcl build/crossings > doc/crossings.rst

build/crossings/%.done: rtl layout
	mkdir -p build/crossings
	for corner in $(CROSSING_CORNERS); do \
	    $(SIGNOFF) sim crossings/crossings.toml $* --corner $$corner > build/crossings/$*.$$corner.txt 2>&1; \
	    echo "exit $$?" >> build/crossings/$*.$$corner.txt; \
	done
	touch $@

# whole-circuit calibration over five fixed-seed mismatch samples at tt
mismatch: rtl layout
	mkdir -p build/mismatch
	$(SIGNOFF) sim signoff/phase_shifter.toml calibrate --corner tt --samples 5 > build/mismatch/calibrate.txt 2>&1

clean:
	rm -rf build

# Datasheet curves from a sign-off run folder. The PNGs in doc/ are
# committed, so remake them after a new run of the benches they draw from.
RUN ?= build/signoff/phase_shifter

.PHONY: plots
plots:
	tclsh plots/datasheet.tcl $(RUN) build/plots doc

# logic bench and stock flow of gain_lut, outside signoff
.PHONY: logic flow

logic:
	mkdir -p build/logic
	SIGNOFF_DIR=build/logic tclsh benches/logic.tcl

flow:
	tclsh flow/run.tcl
