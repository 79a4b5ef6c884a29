set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build block]
set kit_lef [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_tech.lef]
set rcx_rules [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech librelane openrcx IHP_rcx_patterns.rules]
source [file join $out template.tcl]

set start [clock milliseconds]

proc stop {message} {
  puts stderr "block flow: $message"
  exit 1
}

# DESIGN
read_lef $kit_lef
read_lef [file join $root tech jedom_site.lef]
foreach lef [lsort [glob [file join $root cells * *.lef]]] {
  read_lef $lef
}
read_liberty [file join $root lib jedom_typ_1p20V_25C.lib]
read_verilog [file join $out jedom_block.v]
link_design jedom_block
read_sdc [file join $root block jedom_block.sdc]

# FLOORPLAN
# The core corner sits on the grid of the site width and the Metal1 pitch, so the template's
# vertical tracks and Metal1 signal tracks of every row, flipped or not, fall on the tracks below.
set columns 120
set rows 17
set margin_x [expr {10 * $site_width}]
set margin_y $site_height
set core_x1 [expr {$margin_x + $columns * $site_width}]
set core_y1 [expr {$margin_y + $rows * $site_height}]
initialize_floorplan -site $site_name \
  -die_area [list 0 0 [expr {$core_x1 + $margin_x}] [expr {$core_y1 + $margin_y}]] \
  -core_area [list $margin_x $margin_y $core_x1 $core_y1]

# The kit's technology LEF puts every track at offset 0, off the template's vertical tracks.
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset $vertical_offset -x_pitch $vertical_pitch -y_offset 0 -y_pitch $metal1_pitch
}

place_pins -hor_layers Metal3 -ver_layers Metal2

# TAPS
# Taps are staggered between rows, so a shared rail sees one every tap pitch. A tap at both row
# ends keeps the first and last cells of a row within LU.a and LU.b.
tapcell -distance $tap_pitch -tapcell_master PHY_X_X_TAP_X1 -endcap_master PHY_X_X_TAP_X1

# POWER GRID
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -power VDD -ground VSS
define_pdn_grid -name core -pins Metal4
add_pdn_stripe -grid core -layer Metal1 -width $rails_width -followpins
add_pdn_stripe -grid core -layer Metal4 -width 1.2 -pitch 20.16 -offset 10.08
add_pdn_connect -grid core -layers {Metal1 Metal4}
pdngen

# PLACEMENT
global_placement -density 0.85
detailed_placement
if {[catch {check_placement -verbose} problem]} {
  stop "placement: $problem"
}

# CLOCK TREE
# The tree is built on clk alone, so the DCLK inverters are its sinks beside the flops' CLK pins.
# Left to itself the tree builder also buffers each DCLK net and then pads the flops' branches to
# balance the two, which delays DCLK past the launching flops' Q and breaks the domino input rule.
set_wire_rc -clock -layer Metal3
set_wire_rc -signal -layer Metal2
clock_tree_synthesis -clk_nets clk -buf_list STA_X_X_BU1_X4 -root_buf STA_X_X_BU1_X4 \
  -sink_clustering_enable -repair_clock_nets
estimate_parasitics -placement
report_clock_skew
detailed_placement
if {[catch {check_placement -verbose} problem]} {
  stop "placement after the clock tree: $problem"
}

# The tree's buffers arrive after the first global connection, so their supply pins are joined again.
global_connect

# ROUTING
set_routing_layers -signal Metal2-Metal5
global_route -congestion_iterations 50
detailed_route -output_drc [file join $out route_drc.rpt] -droute_end_iter 64 -or_seed 1 -verbose 0
set violations [detailed_route_num_drvs]
if {$violations != 0} {
  stop "$violations routing violations, see [file join $out route_drc.rpt]"
}

# FILL
filler_placement {PHY_X_X_FILL_X8 PHY_X_X_FILL_X4 PHY_X_X_FILL_X2 PHY_X_X_FILL_X1}
if {[catch {check_placement -verbose} problem]} {
  stop "fill: $problem"
}
set instances [llength [[ord::get_db_block] getInsts]]
if {$instances >= 500} {
  stop "$instances instances with taps and fill, the block stays under 500"
}

# ANTENNAS
set antennas [check_antennas -report_file [file join $out antenna.rpt]]
if {$antennas != 0} {
  stop "$antennas nets break the antenna rules, see [file join $out antenna.rpt]"
}

# RESULTS
write_db [file join $out jedom_block.odb]
write_def [file join $out jedom_block.def]
report_design_area

# PARASITICS
# Extraction reorders the wires and drops the router's minimum-area patches from them
# (M2.d, M3.d), so the database and the DEF are written before it and never after.
define_process_corner -ext_model_index 0 typical
extract_parasitics -ext_model_file $rcx_rules
write_spef [file join $out jedom_block.spef]
puts [format "block flow: %d instances, %.1f s" $instances [expr {([clock milliseconds] - $start) / 1000.0}]]
