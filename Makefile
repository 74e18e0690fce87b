# ==============================================================================
# Makefile  Build, test and sign-off of the Cirta IP
# ==============================================================================
PYTHON  ?= python3
KIT     := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LIBERTY := $(KIT)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CONFIG  := signoff/cirta.toml

.PHONY: all logic stimulus test pytest signoff signoff-core cpu offset plots crossings mismatch release-sweep model-records clean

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
test: pytest signoff signoff-core cpu

pytest:
	$(PYTHON) -m pytest -q tests

signoff: logic stimulus layout
	$(PYTHON) -m cirta.timed build/cpu/cirta.log signoff run $(CONFIG)

signoff-core: layout
	$(PYTHON) -m cirta.timed build/cpu/filter_core.log signoff run signoff/filter_core.toml

cpu:
	$(PYTHON) -m cirta.cpu_table build/signoff/cirta --whole build/cpu/cirta.log \
	    --timed build/cpu/filter_core.log --pending signoff/pending

# ------------------------------------------------------------------------------
# Layout of the filter core
# ------------------------------------------------------------------------------
.PHONY: layout

layout:
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole \
		-rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc ../../layout/filter_core.tcl

# ------------------------------------------------------------------------------
# Runs outside CI
# ------------------------------------------------------------------------------
offset: logic
	signoff sim $(CONFIG) offset --corner ss_cold

plots:
	$(PYTHON) scripts/plots.py build/signoff/cirta -o doc
	klayout -zz -rd gds=build/layout/filter_core.gds -rd png=doc/filter_core.png \
	    -rd lyp=$(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp -r layout/picture.py

# Each block's shortest testbenches once at every crossing of the ranges. The
# DNL rows are mismatch rows only, so dnl runs two fixed-seed samples there.
CROSSINGS := ss_hot_low,ff_cold_high,ff_hot_low,ss_cold_rlow,ff_hot_rhigh
crossings: logic stimulus layout
	signoff sim signoff/crossings.toml response loop offset noise settle register model wake \
	    --corner $(CROSSINGS) --samples 0 -j 4 --out build/crossings 2>&1 | tee build/crossings.log
	signoff sim signoff/crossings.toml dnl --corner $(CROSSINGS) --samples 2 -j 4 --out build/crossings_dnl 2>&1 \
	    | tee build/crossings_dnl.log

# Response testbench over 30 mismatch samples at the extreme CI corners
mismatch: logic layout
	signoff sim $(CONFIG) response --corner ss_cold,ff_hot --samples 30 -j 4 --out build/mismatch 2>&1 \
	    | tee build/mismatch.log

# Release of pd at ten instants over one clock period, two of them near each
# edge. The search-only runs print no settling time, so signoff sim reports
# the row wake_up unmeasured and exits 1; the figures are read from its log.
RELEASE_NS := 0.5 2.5 62.5 125 187.5 249 252 312.5 375 437.5
SWEEP_JOBS ?= 4
release-sweep: logic
	mkdir -p build/sweep
	printf '%s\n' $(RELEASE_NS) | xargs -P $(SWEEP_JOBS) -I{} sh -c 'WAKE_RELEASE_NS={} WAKE_SEARCH_ONLY=1 \
	    signoff sim $(CONFIG) wake --corner tt --out build/sweep/{} > build/sweep/{}.log 2>&1 || true'
	for ns in $(RELEASE_NS); do \
	    grep -h "^wake tt" build/sweep/$$ns.log || echo "release $$ns ns: no figures, see build/sweep/$$ns.log"; \
	    grep -h "wake: error" build/sweep/$$ns/spec/wake/tt/command.log || true; \
	done | tee build/sweep.log

# Model records too long for CI, from the model testbench's parameters at
# each CI corner: a long tone spectrum, linearity and calibration draws
MODEL_RUN := build/signoff/cirta/spec/model
model-records:
	$(PYTHON) scripts/model_records.py $(MODEL_RUN)/tt/model_parameters.json \
	    $(MODEL_RUN)/ss_cold/model_parameters.json $(MODEL_RUN)/ff_hot/model_parameters.json \
	    -o doc | tee build/model_records.log

clean:
	rm -rf build
