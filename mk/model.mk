MODEL_BUILD := build/model
MODEL_CORNERS := tt ss_cold ff_hot

.PHONY: model model-records model-runs

model: $(MODEL_BUILD)/lismon.osdi

$(MODEL_BUILD)/lismon.osdi: model/lismon.va
	mkdir -p $(@D)
	openvaf $< -o $@

# the model bench and the supply bench at each corner, then the model's records from the parameters
# that the model run printed and the sequencer's current of the supply run, outside CI
MODEL_RUNS := $(foreach corner,$(MODEL_CORNERS),model-run/model/$(corner) model-run/supply/$(corner))

model-records: seq gds model venv
	$(MAKE) -j3 model-runs
	for corner in $(MODEL_CORNERS); do \
		$(PYTHON) -m lismon.records $$corner build/sim/model_$$corner/spec/model/$$corner \
			build/sim/supply_$$corner/spec/supply/$$corner || exit 1; \
	done
	$(PYTHON) doc/model_plots.py

model-runs: $(MODEL_RUNS)

.PHONY: $(MODEL_RUNS)
# signoff sim also judges the rows that bind at typical alone (active_current) at the other corners
# and exits 1 there, so the exit status is printed and lismon.records refuses a run that left no figure
$(MODEL_RUNS): model-run/%: venv
	@bench=$(word 1,$(subst /, ,$*)); corner=$(word 2,$(subst /, ,$*)); \
	signoff sim signoff/lismon.toml $$bench --corner $$corner --out build/sim/$${bench}_$$corner -j1; \
	echo "$$bench $$corner: exit = $$?"
