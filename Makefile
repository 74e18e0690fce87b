# ==============================================================================
# Makefile  Build, test and sign-off of the Cirta IP
# ==============================================================================
PYTHON  ?= python3
KIT     := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LIBERTY := $(KIT)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CONFIG  := signoff/cirta.toml

.PHONY: all logic stimulus test pytest signoff cpu offset plots clean

all: logic stimulus
	signoff sim $(CONFIG) tone --corner tt

# ------------------------------------------------------------------------------
# Calibration logic to kit cells
# ------------------------------------------------------------------------------
logic: build/logic/cal_sar.spice

build/logic/cal_sar.v: rtl/cal_sar.sv scripts/synth.tcl
	mkdir -p build/logic
	LIBERTY=$(LIBERTY) OUT=build/logic/cal_sar TMPDIR=/tmp yosys -q -l build/logic/synth.log -c scripts/synth.tcl

build/logic/cal_sar.spice: build/logic/cal_sar.v cirta/verilog_to_spice.py
	$(PYTHON) -m cirta.verilog_to_spice $< --kit $(KIT)/spice/sky130_fd_sc_hd.spice --liberty $(LIBERTY) -o $@

# ------------------------------------------------------------------------------
# Testbench stimulus
# ------------------------------------------------------------------------------
stimulus: build/bench/tone_codes.spice

build/bench/tone_codes.spice: cirta/stimulus.py
	$(PYTHON) -m cirta.stimulus -o $@

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------
test: pytest signoff cpu

pytest:
	$(PYTHON) -m pytest -q tests

signoff: logic stimulus
	signoff run $(CONFIG)

cpu:
	$(PYTHON) -m cirta.cpu_table build/signoff/cirta --pending signoff/pending

# ------------------------------------------------------------------------------
# Runs outside CI
# ------------------------------------------------------------------------------
offset: logic
	signoff sim $(CONFIG) offset --corner ss_cold

plots:
	$(PYTHON) scripts/plots.py build/signoff/cirta -o doc

clean:
	rm -rf build
