CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNER ?= tt

# python packages of requirements.txt
VENV := build/venv
VENV_STAMP := $(VENV)/installed
PYTHON := $(VENV)/bin/python

# signoff starts the Python benches as python3, so the venv goes first on PATH for every recipe.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all venv wake test pytest signoff sizing crossing-vddd crossings crossing-runs mismatch clean gds rules

all: wake

venv: $(VENV_STAMP)

# Removed first, so that python3 below is never the venv's own.
$(VENV_STAMP): requirements.txt
	rm -rf $(VENV)
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

include mk/seq.mk
include mk/model.mk

wake: seq gds venv
	signoff sim signoff/lismon.toml wake --corner $(CORNER)

test: seq gds model rules pytest signoff

pytest: venv
	$(PYTHON) -m pytest -q tests

signoff: seq gds model venv
	@status=0; for config in $(CONFIGS); do \
		signoff run $$config || status=1; \
	done; exit $$status

# layout of the drawn core
KLAYOUT_PCELLS = TMPDIR=$(CURDIR)/build/tmp KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout PDK=ihp-sg13g2 klayout -zz

gds: build/gds/lismon_core.gds

# The kit's PCell library writes its preprocessed modules to TMPDIR, which parallel builds must not share.
build/gds/lismon_devices.gds: layout/devices.py
	mkdir -p $(@D) build/tmp
	$(KLAYOUT_PCELLS) -r layout/devices.py

build/gds/lismon_core.gds: layout/lismon_core.py build/gds/lismon_devices.gds | $(VENV_STAMP)
	$(PYTHON) layout/lismon_core.py

rules: gds venv
	$(PYTHON) -m lismon.rules build/gds/lismon_core.gds

sizing: venv
	$(PYTHON) -m lismon.gmid

# vddd 50 mV below vdda at ff_hot, outside CI
crossing-vddd: seq gds venv
	signoff sim signoff/lismon.toml supply --corner ff_hot --at vddd=1.27

# crossings of the specification's ranges, outside CI
# make crossings CROSSING=ss_low_hot BENCH=loop re-runs one case and rewrites its row of the table.
CROSSING_CONFIG := crossings/lismon_crossings.toml
CROSSING ?= ss_low_hot ff_low_hot ff_high_cold ss_high_cold ss_bcs_low_hot ff_wcs_low_cold ff_hot_vddd_low
BENCH ?= startup loop linearity switches wake supply
CROSSING_RUNS := $(foreach corner,$(CROSSING),$(foreach bench,$(BENCH),crossing/$(corner)/$(bench)))

crossings: seq gds venv
	$(MAKE) -j2 crossing-runs
	$(PYTHON) -m lismon.crossings $(CROSSING_CONFIG) build/crossings doc/design_review.rst

crossing-runs: $(CROSSING_RUNS)

# a run that misses a row or gives no figure still succeeds here, so that every case gets run
# and lismon.crossings can report it
.PHONY: $(CROSSING_RUNS)
$(CROSSING_RUNS): crossing/%:
	@corner=$(word 1,$(subst /, ,$*)); bench=$(word 2,$(subst /, ,$*)); \
	mkdir -p build/crossings/$$corner; log=build/crossings/$$corner/$$bench.log; \
	command="signoff sim $(CROSSING_CONFIG) $$bench --corner $$corner"; \
	echo "$$command"; \
	echo "run = $$(date -u +%Y-%m-%dT%H:%M:%SZ) $$command" > $$log; \
	$$command --out build/crossings/$$corner/$$bench -j1 >> $$log 2>&1; \
	echo "exit = $$?" >> $$log

# wake at 3 uA at typical with 30 fixed-seed mismatch samples, outside CI: the wake bench without its
# full-scale cycles, as the datasheet case wake_3ua/tt_mismatch, whose trimmed error budget reads it
MISMATCH_SAMPLES := 30
MISMATCH_RUN := wake_3ua/tt_mismatch

mismatch: seq gds venv
	$(MAKE) datasheet/$(MISMATCH_RUN) DATASHEET_SAMPLES=$(MISMATCH_SAMPLES) DATASHEET_JOBS=2
	$(PYTHON) -m lismon.mismatch build/datasheet/wake_3ua/tt_mismatch/spec/wake_3ua $(MISMATCH_SAMPLES)

# datasheet runs and figures, outside CI
# make datasheet-runs DATASHEET_RUNS=wake/tt re-runs one case.
# The trimmed error budget takes the wake at 60 nA, 3 uA and 6 uA over the same mismatch samples, each
# trimmed at 3 uA. The 3 uA case is the run of make mismatch.
DATASHEET_CONFIG := characterisation/lismon_datasheet.toml
DATASHEET_CORNERS := tt ss_cold ff_hot
DATASHEET_SAMPLES ?= 30
DATASHEET_JOBS ?= 1
DATASHEET_RUNS ?= transimpedance/tt_mismatch $(foreach bench,linearity wake wake_6ua loop_load noise transimpedance trim_network sleep_branches power_gating,\
	$(foreach corner,$(DATASHEET_CORNERS),$(bench)/$(corner))) offset/tt_mismatch \
	wake_60na/tt_mismatch wake_6ua/tt_mismatch

.PHONY: datasheet datasheet-runs $(addprefix datasheet/,$(DATASHEET_RUNS) $(MISMATCH_RUN))

datasheet-runs: seq gds venv
	$(MAKE) -j2 $(addprefix datasheet/,$(DATASHEET_RUNS))

datasheet: venv
	$(PYTHON) -m pytest -q tests/test_datasheet_figures.py
	$(PYTHON) -m doc.datasheet_figures build/datasheet doc

doc/lismon_core.png: build/gds/lismon_core.gds doc/layout_png.py
	klayout -zz -r doc/layout_png.py

# a run that misses a row still succeeds here, so that every case gets run, and the figures script
# refuses a run that left no figure
$(addprefix datasheet/,$(DATASHEET_RUNS) $(MISMATCH_RUN)): datasheet/%:
	@bench=$(word 1,$(subst /, ,$*)); case=$(word 2,$(subst /, ,$*)); corner=$${case%_mismatch}; \
	options="--corner $$corner"; \
	if [ "$$case" != "$$corner" ]; then options="$$options --samples $(DATASHEET_SAMPLES)"; fi; \
	mkdir -p build/datasheet/$$bench; log=build/datasheet/$$bench/$$case.log; \
	command="signoff sim $(DATASHEET_CONFIG) $$bench $$options"; \
	echo "$$command"; \
	echo "run = $$(date -u +%Y-%m-%dT%H:%M:%SZ) $$command" > $$log; \
	$$command --out build/datasheet/$$bench/$$case -j$(DATASHEET_JOBS) >> $$log 2>&1; \
	echo "exit = $$?" >> $$log

clean:
	rm -rf build
