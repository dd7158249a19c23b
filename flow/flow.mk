# flow/flow.mk: the controller's OpenROAD flow (included by the root Makefile; run from the
# project's root; also `make -f flow/flow.mk TARGET`).
#   make flow          rtl/controller.sv to a routed sky130hd block by OpenROAD-flow-scripts
#                      (flow/config.mk), work folders under $(FLOW_WORK) (build/flow)
#   make flow-report   the figures of that run: slacks at each corner, setup, hold, DRV,
#                      DRC and antenna violations, cells, area (flow/flow_cmd.py --no-run,
#                      which reads what flow-sta and flow-drc write)
#   make flow-sta      the routed block's timing, antennas, cells and area (flow/report.tcl
#                      in ORFS's environment): $(FLOW_WORK)/report.log
#   make flow-drc      the kit's Magic rule deck over 6_final.gds (flow/magic_drc.tcl):
#                      $(FLOW_WORK)/magic_drc.log
#   make flow-gatesim  the flow's gate netlist (6_final.v) through rtl/tb_controller.sv on
#                      Icarus with the kit's cell models (flow/gatesim_cmd.py --no-run)
# The benches `flow` and `gatesim` (signoff/rebrail.toml) run the same flow afresh in their
# own run folders and print the same figures.

FLOW_WORK  ?= build/flow
FLOW_CORES ?= 2
FLOW_PY    ?= python3
FLOW_RESULTS = $(FLOW_WORK)/results/sky130hd/controller/base
FLOW_SOURCES = rtl/controller.sv flow/config.mk flow/constraint.sdc flow/pdn.tcl

# ORFS runs in its own folder, with the parent make's flags and variables cleared.
FLOW_ORFS = cd $(FLOW_WORK) && env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL -u MAKEOVERRIDES \
  make --no-print-directory --file=$(FLOW_HOME)/Makefile \
  DESIGN_CONFIG=$(abspath flow/config.mk) WORK_HOME=$(abspath $(FLOW_WORK)) NUM_CORES=$(FLOW_CORES)

.PHONY: flow flow-report flow-gatesim flow-sta flow-drc

flow: $(FLOW_RESULTS)/6_final.gds

# A change of any source reruns the whole flow in an emptied folder.
$(FLOW_RESULTS)/6_final.gds: $(FLOW_SOURCES)
	@if [ -z "$(FLOW_HOME)" ] || [ ! -f "$(FLOW_HOME)/Makefile" ]; then \
	  echo "flow: FLOW_HOME (OpenROAD-flow-scripts' flow folder) is not set or has no Makefile"; exit 1; fi
	@case "$(abspath $(FLOW_WORK))" in /|$(abspath .)|"") echo "flow: FLOW_WORK=$(FLOW_WORK) is no work folder"; exit 1;; esac
	rm -rf $(FLOW_WORK)
	mkdir -p $(FLOW_WORK)
	$(FLOW_ORFS) finish > $(abspath $(FLOW_WORK))/orfs.log 2>&1 || \
	  { tail -40 $(FLOW_WORK)/orfs.log; echo "flow: ORFS failed, log $(FLOW_WORK)/orfs.log"; exit 1; }
	@test -f $@ || { echo "flow: ORFS wrote no $@"; exit 1; }

flow-sta: flow
	$(FLOW_ORFS) run RUN_SCRIPT=$(abspath flow/report.tcl) RUN_LOG_NAME_STEM=rebrail_report \
	  > $(abspath $(FLOW_WORK))/report.log 2>&1 || { tail -20 $(FLOW_WORK)/report.log; exit 1; }

flow-drc: flow
	FLOW_GDS=$(abspath $(FLOW_RESULTS))/6_final.gds magic -dnull -noconsole \
	  -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc flow/magic_drc.tcl \
	  < /dev/null > $(FLOW_WORK)/magic_drc.log 2>&1 || { tail -20 $(FLOW_WORK)/magic_drc.log; exit 1; }

flow-report: flow-sta flow-drc
	$(FLOW_PY) flow/flow_cmd.py --no-run --work $(FLOW_WORK)

flow-gatesim: flow
	$(FLOW_PY) flow/gatesim_cmd.py --no-run --work $(FLOW_WORK)
