# amacorrelator build and checks

SHELL := /bin/bash
VENV := build/venv
PYTHON := $(VENV)/bin/python
CONFIG := signoff/amacorrelator.toml
CORE_CONFIG := signoff/core.toml

# Run the project's Python, and signoff's scripts, from the local environment
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all venv tables sim test signoff ramp crossings held_cross held_yield plots template clean

all: sar

# Make the Python environment from requirements.txt
venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt
	touch $@

include mk/sar.mk
include mk/layout.mk
include mk/flow.mk
include mk/yield.mk

# Size tables from the kit
tables: venv
	$(PYTHON) sizing/mos_table.py build/tables
	$(PYTHON) sizing/hbt_table.py build/tables

# Template source for the long benches
template: venv
	$(PYTHON) -m amacorrelator.template

# Main job: the whole channel calibrating at tt, the correlation sweep and the model, with plots
sim: venv sar layout
	signoff sim $(CONFIG) calib --corner tt
	signoff sim $(CONFIG) sweep --corner tt
	signoff sim $(CONFIG) model --corner tt
	$(PYTHON) -m amacorrelator.plots build/plots --only sweep calib correlation tracking

# Tests and the whole sign-off run of each configuration
# The tests and the core's short run go alongside the channel's long one, and their logs follow it.
test: venv sar layout
	$(PYTHON) -m pytest -q tests layout > build/pytest.log 2>&1 & tests=$$!; \
	signoff run $(CORE_CONFIG) > build/signoff_core.log 2>&1 & core=$$!; \
	signoff run $(CONFIG); status=$$?; \
	wait $$tests; tests_status=$$?; \
	wait $$core; core_status=$$?; \
	echo "== pytest"; cat build/pytest.log; \
	echo "== signoff run $(CORE_CONFIG)"; cat build/signoff_core.log; \
	test $$tests_status -eq 0 && test $$status -eq 0 && test $$core_status -eq 0

signoff: venv sar layout
	signoff run $(CORE_CONFIG)
	signoff run $(CONFIG)

# Whole channel powering up with en tied to vddd, in each supply order
ramp: venv sar
	$(PYTHON) -m amacorrelator.ramp vcc_last doc/ramp_vcc_last.rst & \
	$(PYTHON) -m amacorrelator.ramp vddd_last doc/ramp_vddd_last.rst & \
	wait

# Each block's short benches at the crossing corners, outside CI, two benches at a time
# A bench's corners run one after another, because each run empties the bench's own folder.
CROSSINGS := ss_hot_low ff_hot_low ff_cold_high ss_bcs_passives ff_wcs_passives
CROSSING_BENCHES := startup trips stability psrr noise headroom corr offset gain
crossings: venv sar layout
	mkdir -p build/crossings
	echo $(CROSSING_BENCHES) | tr ' ' '\n' | xargs -P 2 -I BENCH sh -c 'for corner in $(CROSSINGS); do \
		signoff sim crossings/crossings.toml BENCH --corner $$corner --samples 2 \
			> build/crossings/BENCH.$$corner.log 2>&1 || echo "BENCH at $$corner failed"; done'
	$(PYTHON) -m amacorrelator.crossings build/crossings doc/crossings.rst

# Held code found at -20 C and read at 85 C, and the reverse, 20 samples each, outside CI
# The held rows get no figure in this mode, so signoff's verdict is ignored. Each sample's figures
# are copied out before the next run empties the bench's folder.
held_cross: venv sar layout
	mkdir -p build/held_cross
	for temp in -20 85; do \
		HELD_FOUND_AT=$$temp signoff sim $(CONFIG) held --corner tt --samples 20 -j 2 > build/held_cross/found_$$temp.log 2>&1; \
		grep -H "^held_found_mv\|^held_cross_mv\|^code" build/signoff/$(notdir $(basename $(CONFIG))).sim.held/spec/held/tt_sample_*/command.log \
			> build/held_cross/figures_$$temp.txt || echo "no held_cross_mv from the run found at $$temp C"; \
	done

# Held code over 100 samples at tt, read at -20 and 85 C, outside CI
# signoff's verdict is ignored, because a sample beyond a row's limit is what the record counts, and
# the supply reads are left out, so held_supply gets no figure. A sample that printed no held reads
# fails the summary.
HELD_SAMPLES := 100
HELD_JOBS := 4
held_yield: venv sar layout
	mkdir -p build/held_yield
	HELD_SUPPLY_READS=0 signoff sim $(CONFIG) held --corner tt --samples $(HELD_SAMPLES) -j $(HELD_JOBS) \
		> build/held_yield/run.log 2>&1 || true
	$(PYTHON) -m amacorrelator.held --summary \
		build/signoff/$(notdir $(basename $(CONFIG))).sim.held/spec/held/tt_sample_*/command.log \
		| tee build/held_yield/summary.md; exit $${PIPESTATUS[0]}

# Datasheet curves from the benches' tt runs (signoff sim ... --corner tt), written into doc/
plots: venv
	$(PYTHON) -m amacorrelator.plots doc

clean:
	rm -rf build
