# amacorrelator build and checks

SHELL := /bin/bash
PYTHON ?= python3
CONFIG := signoff/amacorrelator.toml

.PHONY: all tables sim test signoff ramp plots template clean

all: sar

include mk/sar.mk

# Size tables from the kit
tables:
	$(PYTHON) sizing/mos_table.py build/tables
	$(PYTHON) sizing/hbt_table.py build/tables

# Template source for the long benches
template:
	$(PYTHON) -m amacorrelator.template

# Main job: the whole channel calibrating at tt and the correlation sweep, with plots
sim: sar
	signoff sim $(CONFIG) calib --corner tt
	signoff sim $(CONFIG) sweep --corner tt
	$(PYTHON) -m amacorrelator.plots build/plots

# Tests, then the whole sign-off run
test: sar
	$(PYTHON) -m pytest -q tests
	signoff run $(CONFIG)

signoff: sar
	signoff run $(CONFIG)

# Whole channel with en strapped high during a 10 us vcc ramp
ramp: sar
	$(PYTHON) -m amacorrelator.ramp doc/ramp.rst

plots:
	$(PYTHON) -m amacorrelator.plots build/plots

clean:
	rm -rf build
