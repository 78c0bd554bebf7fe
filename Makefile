# mekloop: build, main job and tests
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

include rtl/rtl.mk

.PHONY: all layout plots demo test pytest signoff design tables crossings model-records ref-impedance overload offset stress

all: rtl layout

# the quantizer core, drawn by its script (a build product, never committed)
QUANTIZER_GDS := build/layout/mekloop_quantizer.gds
layout: $(QUANTIZER_GDS)

$(QUANTIZER_GDS): layout/mekloop_quantizer.py
	mkdir -p $(dir $@)
	$(PYTHON) layout/mekloop_quantizer.py $@

# the committed picture of the layout
plots: $(QUANTIZER_GDS)
	klayout -zz -r layout/plot_quantizer.py -rd gds=$(QUANTIZER_GDS) -rd png=doc/plots/quantizer_layout.png

# the loop at typical with a DC input: mean code, calibration code and power
# signoff sim's status is left to mekloop.demo, which fails on any figure the
# run did not print.
DEMO_VIN := 0.013
DEMO_OUT := build/demo
demo: rtl layout
	-$(SIGNOFF) sim signoff/mekloop.toml loop_dc --corner tt --at vin=$(DEMO_VIN) -j 1 --out $(DEMO_OUT)
	$(PYTHON) -m mekloop.demo $(DEMO_OUT)/spec/loop_dc/tt_vin_$(DEMO_VIN) $(DEMO_VIN)

test: pytest signoff

pytest: rtl
	$(PYTHON) -m pytest -q tests

# The configurations run side by side, because the loop's sine record runs
# alone for most of mekloop's run; each log is printed once both are done.
signoff: rtl layout
	mkdir -p build
	status=0; pids=""; \
	for config in $(CONFIGS); do \
		$(SIGNOFF) run $$config > build/$$(basename $$config .toml).signoff.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/$$(basename $$config .toml).signoff.log; done; \
	exit $$status

# loop coefficients and the ideal loop's SQNR from the component values
design:
	$(PYTHON) model/loop_design.py

# device tables for sizing, committed with their generators
tables:
	$(PYTHON) tools/gmid_tables.py
	$(PYTHON) tools/delay_tables.py

# each block's shortest bench at the crossings of benches/crossings.toml, outside CI;
# both runs go on after a miss, and the target fails if either missed
CROSSINGS := ss_cold_highrc,ff_hot_lowrc,ss_hot_highrc,ff_cold_lowrc,ff_hot_lowv
CROSSING_BLOCKS := ota_loop hold_cm startup dac cal quant_codes
crossings: rtl layout
	mkdir -p build/crossings
	status=0; \
	$(SIGNOFF) sim benches/crossings.toml $(CROSSING_BLOCKS) --corner $(CROSSINGS) --samples 0 \
		--out build/crossings/blocks > build/crossings/blocks.log 2>&1 || status=1; \
	$(SIGNOFF) sim benches/crossings_quantizer.toml quant_decision --corner $(CROSSINGS) \
		--out build/crossings/quantizer > build/crossings/quantizer.log 2>&1 || status=1; \
	$(SIGNOFF) sim benches/crossings.toml loop_dc --corner $(CROSSINGS) --at vin=0.40 --samples 0 \
		--out build/crossings/loop > build/crossings/loop.log 2>&1 || status=1; \
	cat build/crossings/blocks.log build/crossings/quantizer.log build/crossings/loop.log; exit $$status

# The calibration logic through the stock OpenROAD flow, from an empty work
# folder so that every step runs; about 3.5 minutes on one core
.PHONY: flow
flow:
	rm -rf build/flow
	flow/run_flow.sh build/flow

# long records on the loop model, outside CI: the blocks of one model run at
# typical without mismatch, then a 65536-clock spectrum, SNDR against input
# level, the DC transfer and SNDR against RC spread; figures, failures too,
# go to build/records/records.log and the plots to doc/plots
RECORDS := build/records
model-records: rtl layout
	mkdir -p $(RECORDS)
	$(SIGNOFF) sim signoff/mekloop.toml model --corner tt --samples 0 -j 1 --out $(RECORDS)/blocks
	status=0; \
	$(PYTHON) model/records.py $(RECORDS)/blocks/spec/model/tt $(RECORDS) --plots doc/plots > $(RECORDS)/records.log 2>&1 || status=1; \
	cat $(RECORDS)/records.log; exit $$status

# transistor records outside CI (benches/records.toml), kept in doc/records.rst;
# every run goes on after a failure, which the summary lists and fails on
RECORD_SIM := $(SIGNOFF) sim benches/records.toml

# the references through a source impedance, at the largest DC input, against 50 ohm
REF := build/ref
ref-impedance: rtl layout
	mkdir -p $(REF)
	status=0; \
	$(RECORD_SIM) loop_ref --corner tt --at vin=0.40 --at rref=50,150,1000 --at cdec=0 -j 2 --out $(REF)/open > $(REF)/open.log 2>&1 || status=1; \
	$(RECORD_SIM) loop_ref --corner tt --at vin=0.40 --at rref=1000 --at cdec=2e-11 -j 2 --out $(REF)/decoupled > $(REF)/decoupled.log 2>&1 || status=1; \
	$(RECORD_SIM) loop_ref --corner ss_cold,ff_hot --at vin=0.40 --at rref=50,150 --at cdec=0 -j 2 --out $(REF)/corners > $(REF)/corners.log 2>&1 || status=1; \
	$(PYTHON) -m mekloop.records loop_ref $(REF)/open $(REF)/decoupled $(REF)/corners > $(REF)/records.log 2>&1 || status=1; \
	cat $(REF)/records.log; exit $$status

# an input step to 1.2 VFS for 16 clocks and back, either sign, at every corner
OVERLOAD := build/overload
overload: rtl layout
	mkdir -p $(OVERLOAD)
	status=0; \
	$(RECORD_SIM) loop_overload --corner tt,ss_cold,ff_hot --at vin=0.40 --at vover=0.72 -j 2 --out $(OVERLOAD)/high > $(OVERLOAD)/high.log 2>&1 || status=1; \
	$(RECORD_SIM) loop_overload --corner tt,ss_cold,ff_hot --at vin=-0.41 --at vover=-0.72 -j 2 --out $(OVERLOAD)/low > $(OVERLOAD)/low.log 2>&1 || status=1; \
	$(PYTHON) -m mekloop.records loop_overload $(OVERLOAD)/high $(OVERLOAD)/low > $(OVERLOAD)/records.log 2>&1 || status=1; \
	cat $(OVERLOAD)/records.log; exit $$status

# OTA1's offset samples at every corner, referred to the modulator's input;
# ota1_offset misses its row (pending), so signoff sim's status is left to
# the summary, which fails on any sample without its figure
OFFSET := build/offset
offset: rtl layout
	mkdir -p $(OFFSET)
	-$(SIGNOFF) sim signoff/mekloop.toml ota_offset --corner tt,ss_cold,ff_hot -j 1 --out $(OFFSET)/runs > $(OFFSET)/runs.log 2>&1
	$(PYTHON) -m mekloop.records offset $(OFFSET)/runs

# The quantizer stress deck, outside CI: the extracted quantizer with the DAC as
# load runs 1024 clocks at typical with the loop benches' simulator options,
# its input dithered around the lower comparator's trip point at code 001.
# It fails unless every retimed code equals what the SR latches held.
STRESS := build/stress
stress: layout
	$(SIGNOFF) sim benches/stress.toml quant_stress --corner tt -j 1 --out $(STRESS) | tee $(STRESS).log
	grep -q "retime_errors=0$$" $(STRESS).log
