CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNER ?= tt

.PHONY: all wake test pytest signoff sizing crossing-vddd crossings crossing-runs mismatch clean gds rules

all: wake

include mk/seq.mk
include mk/model.mk

wake: seq gds
	signoff sim signoff/lismon.toml wake --corner $(CORNER)

test: seq gds model rules pytest signoff

pytest:
	python3 -m pytest -q tests

signoff: seq gds model
	@status=0; for config in $(CONFIGS); do \
		signoff run $$config || status=1; \
	done; exit $$status

# layout of the drawn core
KLAYOUT_PCELLS = KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout PDK=ihp-sg13g2 klayout -zz

gds: build/gds/lismon_core.gds

build/gds/lismon_devices.gds: layout/devices.py
	mkdir -p $(@D)
	$(KLAYOUT_PCELLS) -r layout/devices.py

build/gds/lismon_core.gds: layout/lismon_core.py build/gds/lismon_devices.gds
	python3 layout/lismon_core.py

rules: gds
	python3 -m lismon.rules build/gds/lismon_core.gds

sizing:
	python3 -m lismon.gmid

# vddd 50 mV below vdda at ff_hot, outside CI
crossing-vddd: seq gds
	signoff sim signoff/lismon.toml supply --corner ff_hot --at vddd=1.27

# crossings of the specification's ranges, outside CI
# make crossings CROSSING=ss_low_hot BENCH=loop re-runs one case and rewrites its row of the table.
CROSSING_CONFIG := crossings/lismon_crossings.toml
CROSSING ?= ss_low_hot ff_low_hot ff_high_cold ss_high_cold ss_bcs_low_hot ff_wcs_low_cold ff_hot_vddd_low
BENCH ?= startup loop linearity switches supply
CROSSING_RUNS := $(foreach corner,$(CROSSING),$(foreach bench,$(BENCH),crossing/$(corner)/$(bench)))

crossings: seq gds
	$(MAKE) -j2 crossing-runs
	python3 -m lismon.crossings $(CROSSING_CONFIG) build/crossings doc/design_review.rst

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

# wake at typical with 30 fixed-seed mismatch samples, outside CI
MISMATCH_SAMPLES := 30

MISMATCH_COMMAND := signoff sim signoff/lismon.toml wake --corner tt --samples $(MISMATCH_SAMPLES)

mismatch: seq gds
	@mkdir -p build/mismatch
	echo "run = $$(date -u +%Y-%m-%dT%H:%M:%SZ) $(MISMATCH_COMMAND)" > build/mismatch/wake.log
	$(MISMATCH_COMMAND) --out build/mismatch/wake -j2 >> build/mismatch/wake.log 2>&1; \
		echo "exit = $$?" >> build/mismatch/wake.log
	python3 -m lismon.mismatch build/mismatch/wake/spec/wake $(MISMATCH_SAMPLES)

# datasheet runs and figures, outside CI
# make datasheet-runs DATASHEET_RUNS=wake/tt re-runs one case.
DATASHEET_CONFIG := characterisation/lismon_datasheet.toml
DATASHEET_CORNERS := tt ss_cold ff_hot
DATASHEET_SAMPLES := 30
DATASHEET_RUNS ?= transimpedance/tt_mismatch $(foreach bench,linearity wake wake_6ua loop_load noise transimpedance,\
	$(foreach corner,$(DATASHEET_CORNERS),$(bench)/$(corner))) offset/tt_mismatch

.PHONY: datasheet datasheet-runs $(addprefix datasheet/,$(DATASHEET_RUNS))

datasheet-runs: seq gds
	$(MAKE) -j2 $(addprefix datasheet/,$(DATASHEET_RUNS))

datasheet:
	python3 -m pytest -q tests/test_datasheet_figures.py
	python3 -m doc.datasheet_figures build/datasheet doc

doc/lismon_core.png: build/gds/lismon_core.gds doc/layout_png.py
	klayout -zz -r doc/layout_png.py

# a run that misses a row still succeeds here, so that every case gets run, and the figures script
# refuses a run that left no figure
$(addprefix datasheet/,$(DATASHEET_RUNS)): datasheet/%:
	@bench=$(word 1,$(subst /, ,$*)); case=$(word 2,$(subst /, ,$*)); corner=$${case%_mismatch}; \
	options="--corner $$corner"; \
	if [ "$$case" != "$$corner" ]; then options="$$options --samples $(DATASHEET_SAMPLES)"; fi; \
	mkdir -p build/datasheet/$$bench; log=build/datasheet/$$bench/$$case.log; \
	command="signoff sim $(DATASHEET_CONFIG) $$bench $$options"; \
	echo "$$command"; \
	echo "run = $$(date -u +%Y-%m-%dT%H:%M:%SZ) $$command" > $$log; \
	$$command --out build/datasheet/$$bench/$$case -j1 >> $$log 2>&1; \
	echo "exit = $$?" >> $$log

clean:
	rm -rf build
