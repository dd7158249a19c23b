# flow/report.tcl: figures of a finished flow run, for flow/flow_cmd.py. Run in ORFS's
# environment (`make -f flow/flow.mk flow-sta`, ORFS's `run` target), so that CORNERS,
# the Liberty of each corner, RESULTS_DIR and SDC_FILE are those of flow/config.mk.
#
# The routed block (6_final.odb) with the flow's extracted parasitics (6_final.spef), read
# against the committed SDC (flow/constraint.sdc, not the flow's rewrite of it), clocks
# propagated. Prints one "report: NAME = VALUE" line a figure; flow/flow_cmd.py judges them.

source $::env(SCRIPTS_DIR)/util.tcl
source $::env(SCRIPTS_DIR)/read_liberty.tcl
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

proc figure { name value } {
  puts "report: $name = $value"
}

# every constraint reaches its paths: no endpoint unconstrained, no input without a clock
puts "check_setup:"
check_setup -verbose -unconstrained_endpoints -no_input_delay -multiple_clock -no_clock \
  -loops -generated_clocks
puts "check_setup done"

# every driver annotated, save the flow's dummy clock loads and unused adder outputs
report_parasitic_annotation -report_unannotated

# recovery and removal (RST_N into the resets) are timed with setup and hold
set ::sta_recovery_removal_checks_enabled 1

# worst slack and violating endpoints at each corner: max (setup, recovery, the bounds of
# set_max_delay) and min (hold, removal). An endpoint reached in two path groups (a
# register's D pin from CLK and from a bounded input) counts once, at its worst. SUFFIX
# names the figures of one derate setting.
proc slack_figures { suffix } {
  foreach corner $::env(CORNERS) {
    foreach {kind md} {setup max hold min} {
      set paths [find_timing_paths -path_delay $md -scenes $corner -sort_by_slack \
        -group_path_count 100000 -endpoint_path_count 1]
      if { [llength $paths] == 0 } {
        error "no $kind paths at corner $corner"
      }
      set worst [lindex $paths 0]
      set ends [dict create]
      foreach p $paths {
        set e [get_full_name [$p pin]]
        set s [$p slack]
        if { ![dict exists $ends $e] || $s < [dict get $ends $e] } {
          dict set ends $e $s
        }
      }
      set nviol 0
      dict for {e s} $ends {
        if { $s < 0.0 } {
          incr nviol
        }
      }
      figure "${kind}_slack_${corner}${suffix}_ns" [format "%.4f" [expr { [$worst slack] * 1e9 }]]
      puts "report: ${kind}${suffix} at ${corner}: worst endpoint [get_full_name [$worst pin]]"
      figure "${kind}_endpoints_${corner}${suffix}" [dict size $ends]
      figure "${kind}_violations_${corner}${suffix}" $nviol
    }
  }
}

# without derate, for comparison
slack_figures "_noderate"

# on-chip variation: late paths x 1.05, early paths x 0.95, cell and net delays, clock and
# data (the specification's 5 % derate); every figure below is timed with it
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
puts "report: derate late 1.05 early 0.95, cells and nets"
slack_figures ""

# the combinational paths of the architecture's entry latency, at the slow corner
set p [lindex [find_timing_paths -path_delay max -scenes slow -sort_by_slack \
  -from [get_ports {CMP_P CMP_N}] -to [all_outputs]] 0]
figure "cmp_to_out_slow_ns" [format "%.4f" [expr { [$p data_arrival_time] * 1e9 }]]

# Liberty's slew and capacitance limits at every corner (sky130hd's Liberty has no fanout
# limit, and the SDC sets none)
figure "max_slew_violations" [sta::max_slew_violation_count]
figure "max_cap_violations" [sta::max_capacitance_violation_count]
report_check_types -max_slew -max_capacitance -violators

# antennas of the routed nets (the kit's ratios in the tech LEF)
puts "check_antennas:"
check_antennas -verbose
puts "check_antennas done"

# cells and area: every instance but the fill cells (tap cells included)
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set ncell 0
set ntap 0
set area 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  set type [$master getType]
  if { [$master isFiller] || $type == "CORE_SPACER" } {
    continue
  }
  incr ncell
  if { $type == "CORE_WELLTAP" } {
    incr ntap
  }
  set area [expr { $area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu }]
}
set die [$block getDieArea]
set core [$block getCoreArea]
figure "cells" $ncell
figure "tap_cells" $ntap
figure "logic_cells" [expr { $ncell - $ntap }]
figure "area_um2" [format "%.2f" $area]
figure "die_w_um" [format "%.2f" [expr { double([$die dx]) / $dbu }]]
figure "die_h_um" [format "%.2f" [expr { double([$die dy]) / $dbu }]]
figure "core_area_um2" [format "%.2f" [expr { double([$core dx]) * [$core dy] / $dbu / $dbu }]]
figure "utilization_pct" [format "%.1f" [expr { 100.0 * $area * $dbu * $dbu / ([$core dx] * double([$core dy])) }]]
puts "report: done"
