MODEL_BUILD := build/model

.PHONY: model model-records

model: $(MODEL_BUILD)/lismon.osdi

$(MODEL_BUILD)/lismon.osdi: model/lismon.va
	mkdir -p $(@D)
	openvaf $< -o $@
