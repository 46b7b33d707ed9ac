# Inputs come from the environment that `make block` sets.
set out $::env(BLOCK_OUT)
set_thread_count $::env(THREADS)

# DESIGN
read_lef $::env(TECH_LEF)
read_lef $::env(KIT_CELL_LEF)
foreach lef $::env(CELL_LEFS) {
  read_lef $lef
}
read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design block

# FLOORPLAN
# The spaces are whole sites and rows, so that the column centres of every
# row fall on the Metal2 tracks below.
initialize_floorplan -utilization $::env(UTILISATION) -aspect_ratio 1 \
  -core_space {22.68 22.68 19.68 19.68} -site CoreSite

# TRACKS
# the platform's, but Metal2 on the column centres at the tech LEF's pitch
set tracks [open $::env(PLATFORM)/make_tracks.tcl]
set kept 0
foreach line [split [read $tracks] "\n"] {
  if {[regexp {^make_tracks Metal2 } $line]} {
    continue
  }
  if {[regexp {^make_tracks } $line]} {
    eval $line
    incr kept
  }
}
close $tracks
if {$kept != 6} {
  error "expected six make_tracks lines besides Metal2 in $::env(PLATFORM)/make_tracks.tcl, read $kept"
}
make_tracks Metal2 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42

# PINS AND POWER
place_pins -hor_layers Metal3 -ver_layers Metal2
source $::env(PLATFORM)/pdn.tcl
pdngen

# PLACEMENT
global_placement -density [expr {$::env(UTILISATION) / 100.0 + 0.05}]
detailed_placement
optimize_mirroring
check_placement -verbose
filler_placement sg13g2_fill_*
check_placement -verbose

# ROUTING
set_global_routing_layer_adjustment Metal2-Metal5 0.05
set_routing_layers -signal Metal2-Metal5
global_route -verbose
detailed_route -output_drc $out/route_drc.rpt -verbose 1

# ANTENNAS
source [file join [file dirname [info script]] antennas.tcl]
set violations [write_antenna_listing $out/antenna.txt $out/antenna.rpt]
puts "antenna violations: $violations"

# RESULTS
report_design_area
write_db $out/routed.odb
write_def $out/routed.def
write_verilog $out/routed.v
