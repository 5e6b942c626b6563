SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TABLE := build/signoff/phase_shifter.sim.calibrate/spec/calibrate/tt/table.csv

.PHONY: all rtl layout png unit signoff test table clean

all: rtl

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

signoff: rtl layout
	set -e; for config in $(CONFIGS); do $(SIGNOFF) run $$config; done

test: rtl unit signoff

table: rtl
	$(SIGNOFF) sim signoff/phase_shifter.toml calibrate --corner tt
	cat $(TABLE)

clean:
	rm -rf build
