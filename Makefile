PYTHON ?= python3
CORNER ?= tt
# drawn core; the interpreter needs the klayout module and gdstk
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: all logic logic-bench flow sizing calsweep crossings crossings-table model-records forms test layout layout-png extract rules channel signoff ci clean

all: logic flow sizing layout

logic: build/rtl/quedal_cal.vvp

build/rtl/quedal_cal.vvp: rtl/quedal_cal.sv
	mkdir -p build/rtl
	iverilog -g2012 -s quedal_cal -o $@ $<
	yosys -q -p "read_slang $<; synth -top quedal_cal; check -assert" > build/rtl/synth.log

flow:
	sh flow/run.sh

sizing:
	$(PYTHON) -m sizing.gmid --corner tt --corner fs --corner slow_cold
	$(PYTHON) -m sizing.design_point

# corner sweeps of magic's netlist that set k, run outside CI
calsweep: extract
	$(PYTHON) -m sizing.calsweep --extracted build/extracted/core.spice

# the crossings of the specification's ranges, a sign-off configuration of their own
crossings: extract
	signoff run signoff/crossings.toml

# doc/crossings.md from the last run of the crossings
crossings-table:
	$(PYTHON) -m sizing.crossing_table build/signoff/crossings > build/crossings.md
	mv build/crossings.md doc/crossings.md

# ripple and delay at every code of each corner and crossing, and the trim error of 200 draws, from the model
model-records: extract
	$(PYTHON) -m sizing.model_records

# the channel at tt and slow_cold on both forms of the core's netlist
forms: extract
	$(PYTHON) -m sizing.forms

test: logic-bench
	$(PYTHON) -m pytest -q tests

logic-bench:
	sh tests/logic/run.sh

layout:
	$(LAYOUT_PYTHON) layout/core.py build/gds/core.gds

layout-png: layout
	$(LAYOUT_PYTHON) layout/png.py build/gds/core.gds doc/core_layout.png

# magic's netlist of the core, and the same with its fingers merged for the comparison of the two forms
extract: layout
	signoff extract signoff/core.toml core
	$(PYTHON) -m quedal.fingers build/extracted/core.spice build/extracted/core_merged.spice

rules: layout
	$(PYTHON) -m layout.rules build/gds/core.gds

channel: extract
	signoff sim signoff/quedal.toml channel --corner $(CORNER)

# every configuration runs, and any one's failure fails the target. the crossings run beside quedal with
# four job slots of their own, which take up the cores that quedal's last benches and its faults leave idle;
# their report is printed when both have ended
signoff: extract
	status=0; \
	signoff run signoff/core.toml || status=1; \
	signoff run signoff/crossings.toml -j 4 > build/crossings.log 2>&1 & crossings=$$!; \
	signoff run signoff/quedal.toml || status=1; \
	wait $$crossings || status=1; \
	cat build/crossings.log; \
	exit $$status

ci: all test rules signoff

clean:
	rm -rf build
