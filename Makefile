COSIM_DIR := build/cosim
COSIM_LIB := $(COSIM_DIR)/calibration_sar_cosim.so
RTL := rtl/calibration_sar.sv
CONFIG := signoff/didztc.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all cosim lint unit sim test clean crossings layout layout-png offset-48 merged plots sar-bench sar-reset flow cal-phases interferer-levels retrim-ends ramp-cal

all: cosim layout merged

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

# STATE MACHINE TESTBENCHES IN ICARUS
sar-bench:
	sh scripts/icarus.sh sar_bench sim/sar_bench.sv $(RTL) model/rx_frontend_model.sv

sar-reset:
	sh scripts/icarus.sh sar_reset sim/sar_reset.sv $(RTL)

# CALIBRATION AT THE TYPICAL CORNER
sim: cosim layout merged
	signoff sim $(CONFIG) calibrate --corner tt --samples 0

# every configuration, the models one last so that its verdict closes the log
test: cosim layout merged lint unit
	status=0; \
	for config in $(filter-out $(CONFIG),$(CONFIGS)) $(CONFIG); do \
		echo "== signoff run $$config"; \
		signoff run $$config || status=1; \
	done; \
	exit $$status

# STATE MACHINE THROUGH THE STOCK ORFS FLOW
# One thread, about two minutes. The work folder is build/flow.
flow:
	flow/sar_flow.sh

# DRAWN BLOCKS
LAYOUT_CELLS := antenna_switch cal_pad strongarm_comparator lna_core envelope_detectors
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(LAYOUT_CELLS:%=build/layout/%.gds)

# Magic waits at its prompt after a script error, so it reads from /dev/null and the
# old GDS is removed first.
build/layout/%.gds: layout/%.tcl layout/common.tcl
	mkdir -p build/layout && rm -f $@
	$(MAGIC) $< < /dev/null > build/layout/$*.log 2>&1 || (tail -20 build/layout/$*.log; exit 1)
	test -f $@ || (tail -20 build/layout/$*.log; exit 1)

# EXTRACTED BLOCKS FOR THE FRONT END
# Magic's flat netlists, with each group of parallel fingers merged into one device.
MERGED_CELLS := antenna_switch strongarm_comparator lna_core envelope_detectors

merged: layout
	rm -rf build/magic build/merged && mkdir -p build/magic build/merged
	signoff extract layout/extraction.toml --to build/magic
	for cell in $(MERGED_CELLS); do \
		python3 scripts/merge_fingers.py build/magic/$$cell.spice build/merged/$$cell.spice \
			--schematic cells/$$cell.spice || exit 1; \
	done

# PICTURES FOR THE DOCS
PYTHON_EXE ?= python3

layout-png: layout
	$(PYTHON_EXE) scripts/layout_png.py $(LAYOUT_CELLS)

# DATASHEET CURVES, OUTSIDE CI
# One calibration and its sweeps a corner, about 20 minutes with the four corners at once.
plots: cosim layout merged layout-png
	python3 scripts/plots.py 4

# CALIBRATION AT THREE TONE PHASES, OUTSIDE CI
cal-phases: cosim layout merged
	signoff sim $(CONFIG) calibrate --corner tt --samples 0 --at tone_phase=0,120,240 -j 3 --out build/cal_phases

# CALIBRATION WITH WEAKER INTERFERERS AND AT ANOTHER TONE PHASE, OUTSIDE CI
# Three calibrations a run and two runs at once, about an hour in all.
interferer-levels: cosim layout merged
	signoff sim $(CONFIG) interferer --corner tt --samples 0 --at interferer_dbm=-20,-25,-30,-35 -j 2 --out build/interferer_levels
	signoff sim $(CONFIG) interferer --corner tt --samples 0 --at tone_phase=180 --at interferer_dbm=-10,-25,-30,-35 -j 2 --out build/interferer_phase

# ONE TRIM AT EACH END OF THE RANGES AND AT 27 C, OUTSIDE CI
# Five calibrations and their sweeps a corner, one corner a core.
retrim-ends: cosim layout merged
	signoff sim $(CONFIG) retrim --corner tt,ss_hot,ff_hot --at trim_set=5 -j 3 --out build/retrim_ends

# CALIBRATION AFTER A SLOW SUPPLY RAMP AT SS_COLD, OUTSIDE CI
# The first transient ramps vdd over 100 us and waits 300 us with en low, at a 20 ns step and
# without a carrier. Every node voltage at its last point goes into the calibration transient
# as .ic, so the detectors' coupling caps and keeper, park, sel_rail, the gate bias and mix start
# where the ramp left them. The state machine starts in reset. supply_ramp=0 is the same
# calibration from a steady supply.
ramp-cal: cosim layout merged
	signoff sim $(CONFIG) calibrate --corner ss_cold --samples 0 --at supply_ramp=0,1 -j 2 --out build/ramp_cal

# OFFSET SIGMA FROM 48 SAMPLES, OUTSIDE CI
# Runs both offset rows, at 27 and at 85 C, 96 samples in all. A sample took about 5 minutes
# with eight simulations sharing the cores. JOBS sets how many run at once.
JOBS ?= 3
offset-48:
	signoff sim $(CONFIG) offset --corner tt --samples 48 -j $(JOBS) --out build/offset48

clean:
	rm -rf build

# CROSSINGS, OUTSIDE CI
CROSSING_CONFIG := crossings/crossings.toml
CROSSING_BENCHES := rf_path detector comparator startup switch trim decision
CROSSING_CORNERS := ff_hot_low,ss_lowrc_cold,ss_lowrc_hot,ff_highrc_cold,ff_highrc_hot_low

crossings: cosim
	mkdir -p build/crossings
	for bench in $(CROSSING_BENCHES); do \
		signoff sim $(CROSSING_CONFIG) $$bench --corner $(CROSSING_CORNERS) > build/crossings/$$bench.log 2>&1 || exit 1; \
	done
	grep -h "^[a-z_]* [a-z_]*:" build/crossings/*.log
