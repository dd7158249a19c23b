# rtl/rtl.mk: the controller's RTL targets (included by the root Makefile; run from the root).
#   make rtl       build/rtl/controller.vvp for d_cosim (simulation="ivlng")
#   make test-rtl  build and run rtl/tb_controller.sv, self-checking (vvp -N: a failure
#                  stops the run with exit status 1)

IVERILOG ?= iverilog
VVP      ?= vvp
RTL_DIR  := rtl
RTL_OUT  := build/rtl

.PHONY: rtl test-rtl

rtl: $(RTL_OUT)/controller.vvp

$(RTL_OUT)/controller.vvp: $(RTL_DIR)/controller.sv
	@mkdir -p $(RTL_OUT)
	$(IVERILOG) -g2012 -Wall -s controller -o $@ $<

$(RTL_OUT)/tb_controller.vvp: $(RTL_DIR)/tb_controller.sv $(RTL_DIR)/controller.sv
	@mkdir -p $(RTL_OUT)
	$(IVERILOG) -g2012 -s tb_controller -o $@ $^

test-rtl: $(RTL_OUT)/tb_controller.vvp
	$(VVP) -N $<
