CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNER ?= tt

.PHONY: all wake test pytest signoff sizing crossing-vddd clean gds rules

all: wake

include mk/seq.mk

wake: seq
	signoff sim signoff/lismon.toml wake --corner $(CORNER)

test: seq gds rules pytest signoff

pytest:
	python3 -m pytest -q tests

signoff: seq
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
crossing-vddd: seq
	signoff sim signoff/lismon.toml supply --corner ff_hot --at vddd=1.27

clean:
	rm -rf build
