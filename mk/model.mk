# Averaged Verilog-A model of gf_buffer

MODEL_OSDI := build/model/gf_buffer.osdi

.PHONY: model

model: $(MODEL_OSDI)

$(MODEL_OSDI): model/gf_buffer.va
	@echo "compile the averaged model"
	@mkdir -p $(@D)
	openvaf $< -o $@
