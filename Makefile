COSIM_DIR := build/cosim
COSIM_LIB := $(COSIM_DIR)/calibration_sar_cosim.so
RTL := rtl/calibration_sar.sv
CONFIG := signoff/didztc.toml

.PHONY: all cosim lint unit sim test offset-48 clean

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

# OFFSET SIGMA FROM 48 SAMPLES, OUTSIDE CI
# Each sample takes about 1.5 minutes on one core. JOBS sets how many run at once.
JOBS ?= 3
offset-48:
	signoff sim $(CONFIG) offset --corner tt --samples 48 -j $(JOBS) --out build/offset48_27
	signoff sim $(CONFIG) offset --corner tt --samples 48 -j $(JOBS) --at temp=85 --out build/offset48_85

test: cosim lint unit
	signoff run $(CONFIG)

clean:
	rm -rf build
