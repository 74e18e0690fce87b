# ==============================================================================
# Makefile  Build, test and sign-off of the Cirta IP
# ==============================================================================
VENV    := build/venv
PYTHON  := $(VENV)/bin/python
KIT     := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LIBERTY := $(KIT)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CONFIG  := signoff/cirta.toml
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
BLOCKS  := filter_core replica comparator bias dac
CELLS   := $(BLOCKS) dac_register

# The benches start python3 and import numpy and scipy, so the pinned
# packages come first on the path for every recipe.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export TMPDIR ?= /tmp

.PHONY: all setup logic stimulus layout extract test pytest signoff $(addprefix signoff-,$(BLOCKS)) cpu pending offset plots \
	crossings mismatch release-sweep wake-wide model-records clean

all: setup logic stimulus layout extract
	signoff sim $(CONFIG) response --corner tt --samples 0

# ------------------------------------------------------------------------------
# Python packages, pinned
# ------------------------------------------------------------------------------
setup: $(VENV)/done

$(VENV)/done: requirements.txt
	rm -rf $(VENV)
	/usr/bin/python3 -m venv $(VENV)
	PIP_DISABLE_PIP_VERSION_CHECK=1 $(VENV)/bin/pip install -q -r requirements.txt
	touch $@

# ------------------------------------------------------------------------------
# Calibration logic to kit cells
# ------------------------------------------------------------------------------
logic: build/logic/cal_sar.spice

build/logic/cal_sar.v: rtl/cal_sar.sv scripts/synth.tcl
	mkdir -p build/logic
	LIBERTY=$(LIBERTY) OUT=build/logic/cal_sar TMPDIR=/tmp yosys -q -l build/logic/synth.log -c scripts/synth.tcl

build/logic/cal_sar.spice: build/logic/cal_sar.v cirta/verilog_to_spice.py | setup
	$(PYTHON) -m cirta.verilog_to_spice $< --kit $(KIT)/spice/sky130_fd_sc_hd.spice --liberty $(LIBERTY) -o $@

# ------------------------------------------------------------------------------
# Testbench stimulus
# ------------------------------------------------------------------------------
stimulus: build/bench/tone_codes.spice

build/bench/tone_codes.spice: cirta/stimulus.py | setup
	$(PYTHON) -m cirta.stimulus -o $@

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------
test: setup pytest signoff $(addprefix signoff-,$(BLOCKS)) cpu pending

pytest: setup
	$(PYTHON) -m pytest -q tests

signoff: setup logic stimulus layout extract
	$(PYTHON) -m cirta.timed build/cpu/cirta.log signoff run $(CONFIG)

# one configuration of kind analog for each drawn block
$(addprefix signoff-,$(BLOCKS)): signoff-%: setup layout extract
	$(PYTHON) -m cirta.timed build/cpu/$*.log signoff run signoff/$*.toml

cpu: setup
	$(PYTHON) -m cirta.cpu_table build/signoff/cirta --whole build/cpu/cirta.log \
	    --timed $(foreach block,$(BLOCKS),build/cpu/$(block).log) --pending signoff/pending

# the open items, printed last; a missing or empty list fails
pending:
	@test -s signoff/pending || { echo "signoff/pending is missing or empty" >&2; exit 1; }
	@echo "Open items (signoff/pending):"
	@sed -e '/^#/d' -e '/^$$/d' signoff/pending

# ------------------------------------------------------------------------------
# Layout of the drawn blocks
# ------------------------------------------------------------------------------
# Each block is drawn in a folder of its own, because Magic draws onto cells
# that a folder already holds. Magic's output goes to a log, one line a block.
layout: $(foreach cell,$(CELLS),build/layout/$(cell).gds)

build/layout/%.gds: layout/%.tcl layout/draw.tcl
	rm -rf build/layout/$* build/layout/$*.gds build/layout/$*.lef
	mkdir -p build/layout/$*
	cd build/layout/$* && magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/$*.tcl \
	    > ../$*.log 2>&1 < /dev/null || { tail -20 ../$*.log; exit 1; }
	@test -s build/layout/$*/$*.gds || { echo "layout of $*: no GDS, see build/layout/$*.log"; exit 1; }
	@cp build/layout/$*/$*.gds build/layout/$*/$*.lef build/layout/
	@echo "layout of $*: $$(du -k $@ | cut -f1) kB of GDS, log in build/layout/$*.log"

# the DAC's script draws its input register as a second top cell
build/layout/dac_register.gds: build/layout/dac.gds
	@cp build/layout/dac/dac_register.gds build/layout/dac/dac_register.lef build/layout/

# ------------------------------------------------------------------------------
# Extracted blocks with their fingers merged
# ------------------------------------------------------------------------------
# Magic extracts every finger as a transistor, which the whole-circuit
# transients pay for at every timepoint. signoff extracts and matches each
# block, and the fingers of each transistor are merged into one device of
# their total width, which the configurations name as the extracted netlist.
extract: $(foreach cell,$(CELLS),build/extracted/$(cell).merged.spice)

# each cell's own configuration, the register's being the DAC's
config = signoff/$(if $(filter dac_register,$(1)),dac,$(1)).toml

build/extracted/%.merged.spice: build/layout/%.gds cirta/merge_fingers.py | setup
	@mkdir -p build/extracted
	@signoff extract $$(sed -n 's/^extracted = "\$$\([a-z_]*\)"/-D \1=/p' $(call config,$*)) $(call config,$*) $* \
	    > build/extracted/$*.log 2>&1 || { tail -20 build/extracted/$*.log; exit 1; }
	@$(PYTHON) -m cirta.merge_fingers build/extracted/$*.spice -o $@

# ------------------------------------------------------------------------------
# Runs outside CI
# ------------------------------------------------------------------------------
offset: setup logic layout extract
	signoff sim $(CONFIG) offset --corner ss_cold

# pictures of the drawn blocks, width and height in pixels
PICTURE_filter_core := 640 1190
PICTURE_replica     := 900 800
PICTURE_comparator  := 640 800
PICTURE_bias        := 1400 360
PICTURE_dac         := 1100 760

plots: setup layout
	$(PYTHON) scripts/plots.py build/signoff/cirta -o doc
	$(foreach block,$(BLOCKS),klayout -zz -rd gds=build/layout/$(block).gds -rd png=doc/$(block).png \
	    -rd width=$(word 1,$(PICTURE_$(block))) -rd height=$(word 2,$(PICTURE_$(block))) \
	    -rd lyp=$(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp -r layout/picture.py &&) true

# Each block's shortest testbenches once at every crossing of the ranges. The
# DNL rows are mismatch rows only, so dnl runs two fixed-seed samples there.
# The response in both passbands runs first at ss, 1.62 V and 85 C, the
# largest RC, where open bottom plates would have failed the wide mode.
CROSSINGS := ss_hot_low,ff_cold_high,ff_hot_low,ss_cold_rlow,ff_hot_rhigh
crossings: setup logic stimulus layout extract
	signoff sim signoff/crossings.toml response switches --corner ss_hot_low --samples 0 \
	    --out build/crossings_first 2>&1 | tee build/crossings_first.log
	signoff sim signoff/crossings.toml response switches loop offset noise levels settle register model wake \
	    --corner $(CROSSINGS) --samples 0 -j 4 --out build/crossings 2>&1 | tee build/crossings.log
	signoff sim signoff/crossings.toml dnl --corner $(CROSSINGS) --samples 2 -j 4 --out build/crossings_dnl 2>&1 \
	    | tee build/crossings_dnl.log

# Response testbench over 30 mismatch samples at the extreme CI corners
mismatch: setup logic layout extract
	signoff sim $(CONFIG) response --corner ss_cold,ff_hot --samples 30 -j 4 --out build/mismatch 2>&1 \
	    | tee build/mismatch.log

# Release of pd at ten instants over one clock period, two of them near each
# edge. The search-only runs print no settling time, so signoff sim reports
# the row wake_up unmeasured and exits 1; the figures are read from its log.
RELEASE_NS := 0.5 2.5 62.5 125 187.5 249 252 312.5 375 437.5
SWEEP_JOBS ?= 4
release-sweep: setup logic layout extract
	mkdir -p build/sweep
	printf '%s\n' $(RELEASE_NS) | xargs -P $(SWEEP_JOBS) -I{} sh -c 'WAKE_RELEASE_NS={} WAKE_SEARCH_ONLY=1 \
	    signoff sim $(CONFIG) wake --corner tt --out build/sweep/{} > build/sweep/{}.log 2>&1 || true'
	for ns in $(RELEASE_NS); do \
	    grep -h "^wake tt" build/sweep/$$ns.log || echo "release $$ns ns: no figures, see build/sweep/$$ns.log"; \
	    grep -h "wake: error" build/sweep/$$ns/spec/wake/tt/command.log || true; \
	done | tee build/sweep.log

# Wake-up into the 300 kHz passband at the CI corners, the settling time
# and release peak of the wide mode
wake-wide: setup logic stimulus layout extract
	WAKE_WIDE=1 signoff sim $(CONFIG) wake --corner tt,ss_cold,ff_hot -j 3 --out build/wake_wide 2>&1 \
	    | tee build/wake_wide.log

# Model records too long for CI, from the model testbench's parameters at
# each CI corner: a long tone spectrum, linearity and calibration draws
MODEL_RUN := build/signoff/cirta/spec/model
model-records:
	$(PYTHON) scripts/model_records.py $(MODEL_RUN)/tt/model_parameters.json \
	    $(MODEL_RUN)/ss_cold/model_parameters.json $(MODEL_RUN)/ff_hot/model_parameters.json \
	    -o doc | tee build/model_records.log

clean:
	rm -rf build
