set_thread_count 2

# LIBRARY AND NETLIST
read_lef $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
read_lef build/lef/ebb12_site.lef
foreach lef [lsearch -all -inline -not [lsort [glob build/lef/*.lef]] *_site.lef] {
  read_lef $lef
}

# No Liberty is read, because no step here is timing-driven.
read_verilog block/ripple8.v
link_design ripple8

# FLOORPLAN
initialize_floorplan -site ebb12 -die_area {0 0 40.48 32.64} -core_area {4.14 4.08 36.34 28.56}
make_tracks

# VDDB TRACKS
# Block met2 on each row's VDDB track, as the t12 template places it, so that
# routing stays clear of the line that retention blocks draw there.
set template [open templates/t12.toml]
set text [read $template]
close $template
if {![regexp {\[vddb\]([^\[]*)} $text -> vddb]
    || ![regexp {(?n)^width = ([0-9.]+)} $vddb -> width]
    || ![regexp {(?n)^y = ([0-9.]+)} $vddb -> centre]} {
  error "templates/t12.toml gives no VDDB track width and y"
}
set block [ord::get_db_block]
set met2 [[ord::get_db_tech] findLayer met2]
set half_width [ord::microns_to_dbu [expr {$width / 2}]]
set offset [ord::microns_to_dbu $centre]
foreach row [$block getRows] {
  set box [$row getBBox]
  set middle [expr {[$row getOrient] eq "MX" ? [$box yMax] - $offset : [$box yMin] + $offset}]
  odb::dbObstruction_create $block $met2 [$box xMin] [expr {$middle - $half_width}] \
    [$box xMax] [expr {$middle + $half_width}]
}

# TAPS
tapcell -distance 14 -tapcell_master TAP_X1

# POWER
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name CORE -power VDD -ground VSS
define_pdn_grid -name core -voltage_domains CORE -pins met5
add_pdn_stripe -grid core -layer met1 -width 0.48 -followpins
add_pdn_stripe -grid core -layer met4 -width 1.6 -pitch 16.1 -offset 4.0
add_pdn_stripe -grid core -layer met5 -width 1.6 -pitch 12.24 -offset 3.06
add_pdn_connect -grid core -layers {met1 met4}
add_pdn_connect -grid core -layers {met4 met5}
pdngen

# PLACEMENT
global_placement -skip_io -density 0.6
place_pins -hor_layers met3 -ver_layers met2
global_placement -density 0.6
detailed_placement
optimize_mirroring
check_placement -verbose

# FILLERS
filler_placement FILL_X1
global_connect
check_placement -verbose

# ROUTING
set_routing_layers -signal met1-met5
global_route -verbose
detailed_route -or_seed 1 -output_drc build/block/ripple8_drc.rpt -verbose 1
if {[detailed_route_num_drvs] > 0} {
  error "detailed routing left [detailed_route_num_drvs] violations"
}

# ANTENNAS
if {[check_antennas] > 0} {
  error "the routed wires break antenna rules"
}

# OUTPUT
write_def build/block/ripple8.def
write_db build/block/ripple8.odb
