# mekloop: build, main job and tests
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

include rtl/rtl.mk

.PHONY: all demo test pytest signoff design tables

all: rtl

# the loop at typical with a DC input: mean code, calibration code and power
# signoff sim exits non-zero while loop_dc's model rows have no value, so its
# status is left to mekloop.demo, which fails on any figure the run did not print.
DEMO_VIN := 0.013
DEMO_OUT := build/demo
demo: rtl
	-$(SIGNOFF) sim signoff/mekloop.toml loop_dc --corner tt --at vin=$(DEMO_VIN) -j 1 --out $(DEMO_OUT)
	$(PYTHON) -m mekloop.demo $(DEMO_OUT)/spec/loop_dc/tt_vin_$(DEMO_VIN) $(DEMO_VIN)

test: pytest signoff

pytest: rtl
	$(PYTHON) -m pytest -q tests

signoff: rtl
	status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; exit $$status

# loop coefficients and the ideal loop's SQNR from the component values
design:
	$(PYTHON) model/loop_design.py

# device tables for sizing, committed with their generators
tables:
	$(PYTHON) tools/gmid_tables.py
	$(PYTHON) tools/delay_tables.py
