SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TABLE := build/signoff/phase_shifter.sim.calibrate/spec/calibrate/tt/table.csv

.PHONY: all rtl unit signoff test table clean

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

clean:
	rm -rf build
