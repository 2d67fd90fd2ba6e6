MODEL_BUILD := build/model
MODEL_CORNERS := tt ss_cold ff_hot

.PHONY: model model-records

model: $(MODEL_BUILD)/lismon.osdi

$(MODEL_BUILD)/lismon.osdi: model/lismon.va
	mkdir -p $(@D)
	openvaf $< -o $@

# the model bench at each corner, then the model's records from the parameters that run printed,
# outside CI
model-records: seq gds model
	for corner in $(MODEL_CORNERS); do \
		signoff sim signoff/lismon.toml model --corner $$corner --out build/sim/model_$$corner -j1 || exit 1; \
		python3 -m lismon.records $$corner build/sim/model_$$corner/spec/model/$$corner || exit 1; \
	done
	python3 doc/model_plots.py
