PYTHON ?= python3
CORNER ?= tt

.PHONY: all logic sizing calsweep test channel signoff ci clean

all: logic sizing

logic: build/rtl/quedal_cal.vvp

build/rtl/quedal_cal.vvp: rtl/quedal_cal.sv
	mkdir -p build/rtl
	iverilog -g2012 -s quedal_cal -o $@ $<
	yosys -q -p "read_slang $<; synth -top quedal_cal; check -assert" > build/rtl/synth.log

sizing:
	$(PYTHON) -m sizing.gmid --corner tt --corner fs --corner slow_cold
	$(PYTHON) -m sizing.design_point

# corner sweeps that set k, run outside CI
calsweep:
	$(PYTHON) -m sizing.calsweep

test:
	$(PYTHON) -m pytest -q tests

channel:
	signoff sim signoff/quedal.toml channel --corner $(CORNER)

signoff:
	signoff run signoff/quedal.toml

ci: all test signoff

clean:
	rm -rf build

# drawn core; the interpreter needs the klayout module and gdstk
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: layout layout-png

layout:
	$(LAYOUT_PYTHON) layout/core.py build/gds/core.gds

layout-png: layout
	$(LAYOUT_PYTHON) layout/png.py build/gds/core.gds doc/core_layout.png
