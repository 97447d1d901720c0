COSIM_DIR := build/cosim
COSIM_LIB := $(COSIM_DIR)/calibration_sar_cosim.so
RTL := rtl/calibration_sar.sv
CONFIG := signoff/didztc.toml

.PHONY: all cosim lint unit sim test clean layout layout-png

all: cosim

# VERILATOR CO-SIMULATION LIBRARY
$(COSIM_LIB): $(RTL) sim/calibration_sar_cosim.v
	rm -rf $(COSIM_DIR) && mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && ngspice vlnggen -- --top-module calibration_sar_cosim \
		../../$(RTL) ../../sim/calibration_sar_cosim.v > vlnggen.log 2>&1 \
		|| (tail -20 vlnggen.log; exit 1)
	test -f $@

cosim: $(COSIM_LIB)

lint:
	verilator --lint-only -Wall $(RTL)

unit:
	python3 -m unittest discover -s tests -p 'test_*.py' -v

# CALIBRATION AT THE TYPICAL CORNER
sim: cosim
	signoff sim $(CONFIG) calibrate --corner tt --samples 0

test: cosim lint unit
	signoff run $(CONFIG)

# DRAWN BLOCKS
LAYOUT_CELLS := antenna_switch cal_pad strongarm_comparator lna_core
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(LAYOUT_CELLS:%=build/layout/%.gds)

# Magic waits at its prompt after a script error, so it reads from /dev/null and the
# old GDS is removed first.
build/layout/%.gds: layout/%.tcl layout/common.tcl
	mkdir -p build/layout && rm -f $@
	$(MAGIC) $< < /dev/null > build/layout/$*.log 2>&1 || (tail -20 build/layout/$*.log; exit 1)
	test -f $@ || (tail -20 build/layout/$*.log; exit 1)

# PICTURES FOR THE DOCS
PYTHON_EXE ?= python3

layout-png: layout
	$(PYTHON_EXE) scripts/layout_png.py $(LAYOUT_CELLS)

clean:
	rm -rf build
