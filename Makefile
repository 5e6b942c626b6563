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

table: rtl layout
	$(SIGNOFF) sim signoff/phase_shifter.toml calibrate --corner tt
	cat $(TABLE)

# behavioural model
VA_MODULES := $(patsubst model/%.va,build/model/%.osdi,$(wildcard model/*.va))

.PHONY: model model-records

model: $(VA_MODULES)

build/model/%.osdi: model/%.va
	mkdir -p build/model
	openvaf $< -o $@

# Model records, run once outside CI: the model bench and its record bench,
# then the transistors' calibration, at each corner. A failed run is kept in
# its log and reported.
RECORD_CORNERS := tt slow_cold fast_hot

model-records: rtl layout model
	mkdir -p build/records
	for corner in $(RECORD_CORNERS); do \
	    for bench in model model_records calibrate; do \
	        $(SIGNOFF) sim records/model.toml $$bench --corner $$corner > build/records/$$bench.$$corner.txt 2>&1; \
	        echo "exit $$?" >> build/records/$$bench.$$corner.txt; \
	    done; \
	done
	tclsh records/report.tcl build/signoff build/records > doc/model_records.rst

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
