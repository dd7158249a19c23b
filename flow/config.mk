# flow/config.mk: the Rebrail controller (rtl/controller.sv) through OpenROAD-flow-scripts
# to sky130hd. ORFS reads this file as DESIGN_CONFIG; `make flow` (flow/flow.mk) runs ORFS
# with every work folder under build/flow/ (or $(FLOW_WORK)); the benches flow and gatesim
# run it in their own run folders (flow/flow_cmd.py, flow/gatesim_cmd.py).
#
# The flow: Yosys reads the SystemVerilog with read_slang and maps to sky130_fd_sc_hd at
# the typical Liberty (about 200 cells); OpenROAD floorplans a fixed 80 x 80 um die, places,
# builds the clock tree, repairs timing at both corners below at once, routes, fills and
# writes 6_final.odb / .gds / .v / .spef. The constraints are flow/constraint.sdc: CLK at
# 1 MHz + 10 %, every other input asynchronous to it and bounded by set_max_delay. The
# supply is DVDD (the sky130hd 1.8 V core supply) and GND, the channel's net names
# (flow/pdn.tcl).
#
# Corners: DVDD 1.8 V +/- 10 %, -40 to 85 C (specification, corners). slow is the kit's
# ss Liberty at -40 C and 1.60 V: the project's slow corner (ss, -40 C) at just under its
# DVDD of 1.62 V, and the slowest of the kit's ss views at 1.60 V (cold is slower there).
# fast is the ff Liberty at 100 C and 1.95 V, the nearest to the project's fast corner
# (ff, 85 C, DVDD 1.98 V), 30 mV short of it: hold is repaired to a margin for that.
export DESIGN_NAME     = controller
export DESIGN_NICKNAME = controller
export PLATFORM        = sky130hd

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
export VERILOG_FILES = $(FLOW_DIR)/../rtl/controller.sv
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

SC_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib
# Hold is repaired to 0.1 ns at both corners; the register-to-register setup paths have
# some 900 ns of slack at 1.1 MHz and the bounded ones several ns, so setup gets no margin.
export HOLD_SLACK_MARGIN = 0.1

# The platform's copy of the cell layouts (its GDS, which matches its LEF) has licon.8a
# errors under the kit's Magic rule deck in four cells: a2111oi_0, buf_16, clkdlybuf4s15_1
# and clkdlybuf4s18_1 (each cell read alone; the kit's own GDS of them is clean). The
# router's check doesn't see inside cells, so the flow may not use them (it took
# clkdlybuf4s15_1 as its port buffers).
export DONT_USE_CELLS += sky130_fd_sc_hd__a2111oi_0 sky130_fd_sc_hd__buf_16 \
  sky130_fd_sc_hd__clkdlybuf4s15_1 sky130_fd_sc_hd__clkdlybuf4s18_1

# Floorplan: about 2000 um2 of cells from synthesis in a 69 x 69 um core (51 % used once
# the tap cells and the flow's buffers are in), rows on the unithd site (0.46 x 2.72 um).
export DIE_AREA  = 0 0 80 80
export CORE_AREA = 5.52 5.44 74.52 74.8
export PLACE_DENSITY = 0.60

# Power: DVDD and GND, the channel's nets (the platform's grid, renamed).
export PDN_TCL = $(FLOW_DIR)/pdn.tcl
export PWR_NETS_VOLTAGES = DVDD 1.8
export GND_NETS_VOLTAGES = GND 0.0
