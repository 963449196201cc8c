set design $::env(DESIGN)
set run $::env(RUN_DIR)
set source [file join [file dirname [file normalize [info script]]] $design]
set_thread_count $::env(THREADS)

proc elapsed {start} {
  format "%.1f s" [expr {([clock milliseconds] - $start) / 1000.0}]
}

# LIBRARY
read_lef $::env(TECH_LEF)
read_lef $::env(SITE_LEF)
foreach lef [lsort [glob $::env(LEF_DIR)/fidra_*.lef]] {
  read_lef $lef
}
define_corners slow typ fast
foreach {corner name} {slow slow_1p08V_125C typ typ_1p20V_25C fast fast_1p32V_m40C} {
  read_liberty -corner $corner $::env(LIB_DIR)/fidra_$name.lib
}
read_verilog $source/$design.v
link_design $design
read_sdc $source/$design.sdc

# FLOORPLAN
# The core is square at 60 % utilisation, in whole rows and sites, and starts ten sites and one row inside the die, so
# that every cell's pins fall on the tracks (x = 0.24 + 0.48 i, y = 0.21 + 0.42 j).
foreach lib [[ord::get_db] getLibs] {
  if {[set found [$lib findSite FidraSite]] != "NULL"} {
    set site_width [expr {[$found getWidth] / 1000.0}]
    set row_height [expr {[$found getHeight] / 1000.0}]
  }
}
set utilisation 0.6
set margin_x [expr {10 * $site_width}]
set margin_y $row_height
set area 0
foreach inst [[ord::get_db_block] getInsts] {
  set master [$inst getMaster]
  set area [expr {$area + [$master getWidth] * [$master getHeight] / 1e6}]
}
set rows [expr {int(round(sqrt($area / $utilisation) / $row_height))}]
set sites [expr {int(ceil($area / $utilisation / ($rows * $row_height) / $site_width))}]
set core_width [expr {$sites * $site_width}]
set core_height [expr {$rows * $row_height}]
initialize_floorplan -site FidraSite \
  -die_area [list 0 0 [expr {$core_width + 2 * $margin_x}] [expr {$core_height + 2 * $margin_y}]] \
  -core_area [list $margin_x $margin_y [expr {$core_width + $margin_x}] [expr {$core_height + $margin_y}]]
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset 0.24 -x_pitch 0.48 -y_offset 0.21 -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.64 -x_pitch 3.28 -y_offset 1.64 -y_pitch 3.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
puts [format "floorplan: %d rows of %d sites, core %.2f by %.2f um, cells %.1f um2" $rows $sites $core_width \
  $core_height $area]

# POWER GRID
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name Core -power VDD -ground VSS
define_pdn_grid -name core -voltage_domains Core -pins TopMetal1
add_pdn_stripe -grid core -layer Metal1 -width 0.48 -followpins
add_pdn_stripe -grid core -layer TopMetal1 -width 1.64 -spacing 1.64 -pitch 19.2 -offset 4.8 -extend_to_core_ring
add_pdn_connect -grid core -layers {Metal1 TopMetal1}
pdngen

# PLACEMENT
set_routing_layers -signal Metal2-Metal5
# The first placement leaves out the pins, which are not placed yet. The pins are then placed by the cells, and the
# second placement places the cells by the pins.
global_placement -skip_io -density $utilisation
place_pins -hor_layers Metal3 -ver_layers Metal2
global_placement -density $utilisation
detailed_placement
optimize_mirroring
check_placement -verbose

# ROUTING
# The first release has no buffer, so the clock pin drives the eight flip-flops without a clock tree.
global_route -verbose
# Pin access is timed on its own (the design review's R34), and the router takes its result without running it again.
set start [clock milliseconds]
pin_access
puts "pin access: [elapsed $start]"
set start [clock milliseconds]
detailed_route -no_pin_access -or_seed 42 -output_drc $run/route_drc.rpt
puts "detailed route: [elapsed $start]"
set violations [detailed_route_num_drvs]
if {$violations != 0} {
  puts "flow: $violations routing violations left, in $run/route_drc.rpt"
  exit 1
}

# FILL
filler_placement {fidra_fill_1 fidra_fill_2}
global_connect
check_placement -verbose

# REPORTS
report_design_area
# The slack is taken without wire parasitics, because the block's timing is not signed off in this release.
report_checks -path_delay max -scenes slow -format summary
report_checks -path_delay min -scenes fast -format summary
puts "instances: [llength [[ord::get_db_block] getInsts]]"

# OUTPUT
write_db $run/$design.odb
write_def $run/$design.def
