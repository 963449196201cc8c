set lef_dir [expr {[info exists ::env(LEF_DIR)] ? $::env(LEF_DIR) : "build/lef"}]
set here [file dirname [file normalize [info script]]]

# LIBRARY
read_lef $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
read_lef tech/fidra_site.lef
read_lef $lef_dir/fidra_dtmr_1.lef
read_verilog $here/chain.v
link_design chain
set_thread_count 2

# FLOORPLAN
# The core starts on whole sites and tracks, so that every cell sits on its own 0.48 by 0.42 um grid.
set width [expr {[[[ord::get_db] findMaster fidra_dtmr_1] getWidth] / 1000.0}]
set core_width [expr {2 * $width}]
initialize_floorplan -site FidraSite -die_area [list 0 0 [expr {$core_width + 9.6}] 30.24] \
  -core_area [list 4.8 5.04 [expr {$core_width + 4.8}] 25.2]
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset 0.24 -x_pitch 0.48 -y_offset 0.21 -y_pitch 0.42
}

# PLACEMENT
# Rows alternate N and FS from the bottom, two abutted flip-flops to a row.
set index 0
foreach {row orient} {0 R0 1 MX 2 R0 3 MX} {
  foreach column {0 1} {
    place_inst -name flop$index -location [list [expr {4.8 + $width * $column}] [expr {5.04 + 5.04 * $row}]] \
      -orientation $orient -status FIRM
    incr index
  }
}
place_pins -hor_layers Metal3 -ver_layers Metal2
set_routing_layers -signal Metal2-Metal5

# PIN ACCESS
set start [clock milliseconds]
pin_access
puts [format "pin access %.1f s" [expr {([clock milliseconds] - $start) / 1000.0}]]
