# model/model.mk: the Verilog-A model's target (included by the root Makefile; run from the root).
#   make model   build/model/rebrail.osdi from model/rebrail.va (OpenVAF), which the command
#                benches model and closedform load into ngspice (pre_osdi)

OPENVAF   ?= openvaf
MODEL_DIR := model
MODEL_OUT := build/model

.PHONY: model

model: $(MODEL_OUT)/rebrail.osdi

$(MODEL_OUT)/rebrail.osdi: $(MODEL_DIR)/rebrail.va
	@mkdir -p $(MODEL_OUT)
	$(OPENVAF) $< -o $@
