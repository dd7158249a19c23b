# flow/magic_drc.tcl: the kit's full Magic rule deck over the flow's GDS, cells included
# (`make -f flow/flow.mk flow-drc`). Reads the GDS named by env FLOW_GDS, checks the top
# cell "controller" hierarchically and prints the count and each rule's boxes.
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc flow/magic_drc.tcl
gds readonly true
gds read $::env(FLOW_GDS)
if {[lsearch [cellname list allcells] controller] < 0} {
  puts "magic_drc: no cell controller in $::env(FLOW_GDS)"
  quit -noprompt
}
load controller
select top cell
drc style drc(full)
drc check
drc catchup
set count [drc list count total]
if {$count == ""} { set count 0 }
foreach {why boxes} [drc listall why] {
  puts "magic_drc_rule: [llength $boxes] $why"
}
puts "magic_drc_count: $count"
quit -noprompt
