# flow/constraint.sdc: timing of the Rebrail controller (rtl/controller.sv) on sky130hd,
# supply DVDD 1.8 V +/- 10 %. Read by the flow (flow/config.mk, SDC_FILE) and by the
# flow bench's timing report of the routed block (flow/report.tcl).
#
# The controller's only clocked paths are its counters and its two-flop synchroniser. Every
# input but CLK is asynchronous to it: CMP_P and CMP_N come from the comparators, ATTACK / DECAY
# are static pins of the host and RST_N is released at any time. Each input gets CLK as a
# reference edge (input delay 0) and a bound from the pin (set_max_delay) that replaces the
# clocked check, as the architecture's entry-latency budget asks; no hold check.

current_design controller

# ---- clock -----------------------------------------------------------------------------
# CLK: 1 MHz +/- 10 % (specification, controller pins): the period is that of the fastest
# clock the pin may get, 1.1 MHz.
set clk_period 909.0
create_clock -name CLK -period $clk_period [get_ports CLK]
# The host's clock jitter (setup) and a hold margin. The setup figure is also taken off the
# bounds below that end at an output, so it is kept small.
set_clock_uncertainty -setup 0.25 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]

# ---- drive and load ----------------------------------------------------------------------
# A 2x buffer stands in for what drives the inputs: the comparators' DVDD output stages
# and the host's logic.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
# Each output drives a level shifter's DVDD-side gate (g5v0d10v5 devices, a few fF) and
# the route across to the analog macro: 50 fF covers up to about 300 um of met2/met3.
set_load 0.05 [all_outputs]

# ---- outputs -------------------------------------------------------------------------------
# No clocked receiver: the selects drive level shifters and REQ_HI the rail source (which
# adds 5 us). An output delay of 0 keeps the registers' paths to REQ_HI within a period.
set_output_delay 0.0 -clock CLK [all_outputs]

# ---- asynchronous inputs ---------------------------------------------------------------------
set async_in [get_ports {CMP_P CMP_N RST_N ATTACK[*] DECAY[*]}]
# A reference edge for every input, so that no path is left unclocked; the bounds below
# replace the clocked checks on every path from these pins.
set_input_delay 0.0 -clock CLK $async_in

# Comparators to selects and REQ_HI (combinational, attack 0): within 5 ns, a small share
# of the architecture's 100 ns entry latency (comparator, controller, level shifter and
# break-before-make, R5); the selects then also move together well within the 10 ns the
# REF and v3 switches are allowed. RST_N, ATTACK and DECAY reach outputs too (linear mode
# at reset; the attack-0 term of REQ_HI).
set_max_delay 5.0 -from $async_in -to [all_outputs]

# Into the registers: CMP_P / CMP_N into the synchroniser's first stage and the inputs of
# the counters' compare logic (ATTACK / DECAY, static), RST_N into the asynchronous resets.
# Asynchronous to CLK, so the bound counts from the pin and ignores the clock tree: 10 ns.
# A release of RST_N near an edge is safe: while RST_N is low every register holds 0 and
# every next state but the synchroniser's first stage is 0, so only that stage (made to
# resolve it) can see the race.
set_max_delay 10.0 -ignore_clock_latency -from $async_in -to [all_registers]
# Asynchronous inputs have no hold relation to CLK: the synchroniser is there for it.
set_false_path -hold -from $async_in
