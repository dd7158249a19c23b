# flow/pdn.tcl: the controller's power grid (flow/config.mk, PDN_TCL). The sky130hd
# platform's standard-cell grid with the channel's net names: DVDD (1.8 V core supply)
# and GND. The block has no macros.

# every cell's supply, well and substrate pins
add_global_connection -net {DVDD} -inst_pattern {.*} -pin_pattern {VPWR} -power
add_global_connection -net {DVDD} -inst_pattern {.*} -pin_pattern {VPB}
add_global_connection -net {GND} -inst_pattern {.*} -pin_pattern {VGND} -ground
add_global_connection -net {GND} -inst_pattern {.*} -pin_pattern {VNB}
global_connect

set_voltage_domain -name {CORE} -power {DVDD} -ground {GND}

# met1 rails along the rows, met4 and met5 straps (the platform's widths and pitches); the
# block's supply pins are on met5, where the channel's grid meets them
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {met5}
add_pdn_stripe -grid {grid} -layer {met1} -width {0.48} -pitch {5.44} -offset {0} -followpins
add_pdn_stripe -grid {grid} -layer {met4} -width {1.600} -pitch {27.140} -offset {13.570}
add_pdn_stripe -grid {grid} -layer {met5} -width {1.600} -pitch {27.200} -offset {13.600}
add_pdn_connect -grid {grid} -layers {met1 met4}
add_pdn_connect -grid {grid} -layers {met4 met5}
