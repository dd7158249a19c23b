# rtl/rtl.mk: the controller's RTL targets (included by the root Makefile; run from the root).
#   make rtl       build/rtl/controller.vvp for d_cosim (simulation="ivlng")
#   make test-rtl  build and run rtl/tb_controller.sv, self-checking (vvp -N: a failure
#                  stops the run with exit status 1)
#   make ctl-count the same test for the sign-off's bench ctl: prints its counts
#                  (ctl_failures = N) and exits 0 when the test ran to its last line, so that
#                  the row controller_test judges the count; exits 1 on a test that did not
#                  finish or a vvp crash

IVERILOG ?= iverilog
VVP      ?= vvp
RTL_DIR  := rtl
RTL_OUT  := build/rtl

.PHONY: rtl test-rtl ctl-count

rtl: $(RTL_OUT)/controller.vvp

$(RTL_OUT)/controller.vvp: $(RTL_DIR)/controller.sv
	@mkdir -p $(RTL_OUT)
	$(IVERILOG) -g2012 -Wall -s controller -o $@ $<

$(RTL_OUT)/tb_controller.vvp: $(RTL_DIR)/tb_controller.sv $(RTL_DIR)/controller.sv
	@mkdir -p $(RTL_OUT)
	$(IVERILOG) -g2012 -s tb_controller -o $@ $^

test-rtl: $(RTL_OUT)/tb_controller.vvp
	$(VVP) -N $<

ctl-count: $(RTL_OUT)/tb_controller.vvp
	@out=$$($(VVP) -N $< 2>&1); rc=$$?; echo "$$out"; \
	failed=$$(echo "$$out" | sed -n 's/^ctl_failures = \([0-9][0-9]*\)$$/\1/p'); \
	if ! echo "$$out" | grep -Eq '^[0-9]+ passed, [0-9]+ failed$$' || [ -z "$$failed" ]; then \
	  echo "ctl-count: the test did not reach its last line (vvp exit $$rc)"; exit 1; fi; \
	if [ $$rc -ne 0 ] && ! { [ $$rc -eq 1 ] && [ "$$failed" -gt 0 ]; }; then \
	  echo "ctl-count: vvp exited $$rc"; exit 1; fi
