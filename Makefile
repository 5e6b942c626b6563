SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TABLE := build/signoff/phase_shifter.sim.calibrate/spec/calibrate/tt/table.csv

.PHONY: all rtl unit signoff test table crossings mismatch clean

all: rtl

rtl: build/gain_lut.vvp

build/gain_lut.vvp: rtl/gain_lut.sv
	mkdir -p build
	iverilog -g2012 -o $@ $<

unit:
	tclsh tests/all.tcl

signoff: rtl
	set -e; for config in $(CONFIGS); do $(SIGNOFF) run $$config; done

test: rtl unit signoff

table: rtl
	$(SIGNOFF) sim signoff/phase_shifter.toml calibrate --corner tt
	cat $(TABLE)

# Crossings of the supply, temperature and process ranges, run once outside
# CI. Each bench loops over the corners because its run folder is shared.
CROSSING_CORNERS := slow_hot fast_cold fast_hot_1v71 slow_cold_low_rc fast_hot_high_rc
CROSSING_BENCHES := varactor vtune_settle stage dnl calibrate

crossings: $(addprefix build/crossings/,$(addsuffix .done,$(CROSSING_BENCHES)))
	tclsh crossings/report.tcl build/crossings > doc/crossings.rst

build/crossings/%.done: rtl
	mkdir -p build/crossings
	for corner in $(CROSSING_CORNERS); do \
	    $(SIGNOFF) sim crossings/crossings.toml $* --corner $$corner > build/crossings/$*.$$corner.txt 2>&1; \
	    echo "exit $$?" >> build/crossings/$*.$$corner.txt; \
	done
	touch $@

# whole-circuit calibration over five fixed-seed mismatch samples at tt
mismatch: rtl
	mkdir -p build/mismatch
	$(SIGNOFF) sim signoff/phase_shifter.toml calibrate --corner tt --samples 5 > build/mismatch/calibrate.txt 2>&1

clean:
	rm -rf build
