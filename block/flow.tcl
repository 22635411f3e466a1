# Place and route the block on unitvs rows

proc setting {name default} {
  if {[info exists ::env($name)] && $::env($name) ne ""} {
    return $::env($name)
  }
  return $default
}

proc fail {message} {
  puts stderr "flow: error: $message"
  exit 1
}

if {[setting PDK_ROOT ""] eq "" || [setting FLOW_HOME ""] eq ""} {
  fail "PDK_ROOT and FLOW_HOME must name the kit and the flow"
}
set tech_lef [setting TECH_LEF $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef]
# read the site before the cells that name it
set cell_lefs [setting CELL_LEFS [concat build/lef/unitvs.lef [lsearch -all -inline -not [lsort [glob -nocomplain build/lef/*.lef]] */unitvs.lef]]]
set netlist [setting BLOCK_VERILOG block/valley_block.v]
set top [setting BLOCK_TOP valley_block]
set out [setting BLOCK_OUT build/block]
set die_area [setting DIE_AREA ""]
set utilization [setting CORE_UTILIZATION 40]
set tap_cell TAP_1
set fill_cell FILL_1
set tap_distance 14
set threads [setting THREADS 1]

set_thread_count $threads

# read the views
foreach path [concat [list $tech_lef] $cell_lefs [list $netlist]] {
  if {![file readable $path]} {
    fail "cannot read $path"
  }
}
read_lef $tech_lef
foreach path $cell_lefs {
  read_lef $path
}
read_verilog $netlist

# a cell with no LEF stops the link, and OpenROAD names it in its ERROR line
if {[catch {link_design $top} message]} {
  fail "cannot link $top from $netlist ($message); the cell LEFs read were [join $cell_lefs {, }]"
}

# floorplan
if {$die_area ne ""} {
  if {[llength $die_area] != 4} {
    fail "DIE_AREA must be four numbers in um (x0 y0 x1 y1), not '$die_area'"
  }
  lassign $die_area x0 y0 x1 y1
  set margin 2.0
  set core_area [list [expr {$x0 + $margin}] [expr {$y0 + $margin}] [expr {$x1 - $margin}] [expr {$y1 - $margin}]]
  if {[lindex $core_area 2] <= [lindex $core_area 0] || [lindex $core_area 3] <= [lindex $core_area 1]} {
    fail "die $die_area leaves no core inside its $margin um margin"
  }
  if {[catch {initialize_floorplan -die_area $die_area -core_area $core_area -site unitvs} message]} {
    fail "the die $die_area is too small for the cells of $top: $message"
  }
} elseif {[catch {initialize_floorplan -utilization $utilization -aspect_ratio 1 -core_space 2 -site unitvs} message]} {
  fail "cannot make a floorplan at $utilization% utilisation: $message"
}
source $::env(FLOW_HOME)/platforms/sky130hd/make_tracks.tcl

# check the cells fit in the rows
set block [ord::get_db_block]
set dbu [$block getDefUnits]
set row_area 0.0
foreach row [$block getRows] {
  set box [$row getBBox]
  set row_area [expr {$row_area + double([$box dx]) * [$box dy] / $dbu / $dbu}]
}
set cell_area 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  set cell_area [expr {$cell_area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
}
if {$row_area <= 0.0} {
  fail "the die [expr {[[$block getDieArea] dx] / double($dbu)}] x [expr {[[$block getDieArea] dy] / double($dbu)}] um holds no unitvs row"
}
if {$cell_area > 0.9 * $row_area} {
  fail [format "the cells need %.2f um2 but the rows hold %.2f um2; give a larger DIE_AREA" $cell_area $row_area]
}

# pins and taps
place_pins -hor_layers met3 -ver_layers met2
tapcell -distance $tap_distance -tapcell_master $tap_cell

# power grid
add_global_connection -net VPWR -inst_pattern .* -pin_pattern {^VPWR$} -power
add_global_connection -net VPWR -inst_pattern .* -pin_pattern {^VPB$}
add_global_connection -net VGND -inst_pattern .* -pin_pattern {^VGND$} -ground
add_global_connection -net VGND -inst_pattern .* -pin_pattern {^VNB$}
global_connect
set_voltage_domain -name CORE -power VPWR -ground VGND
define_pdn_grid -name grid -voltage_domains CORE -pins met4
add_pdn_stripe -grid grid -layer met1 -width 0.48 -followpins
add_pdn_stripe -grid grid -layer met4 -width 1.6 -pitch 13.8 -offset 3.0
add_pdn_connect -grid grid -layers {met1 met4}
pdngen

# placement, stopped with the placer's own message where the rows hold the area but not the cells
if {[catch {global_placement -density 0.6 -skip_io} message]} {
  fail "global placement failed ($message); give a larger DIE_AREA"
}
place_pins -hor_layers met3 -ver_layers met2
if {[catch {global_placement -density 0.6} message]} {
  fail "global placement failed ($message); give a larger DIE_AREA"
}
if {[catch {detailed_placement} message]} {
  fail "detailed placement failed ($message); the rows between taps may be shorter than the widest cell, so give a larger DIE_AREA"
}
filler_placement $fill_cell
check_placement -verbose

# routing
set_routing_layers -signal met1-met5
set_global_routing_layer_adjustment met1-met5 0.2
global_route -verbose
detailed_route -output_drc $out/route_drc.rpt -or_seed 1 -verbose 1
if {[file exists $out/route_drc.rpt] && [file size $out/route_drc.rpt] > 0} {
  fail "the detailed router left violations in $out/route_drc.rpt"
}

# write the database
write_def $out/$top.def
write_db $out/$top.odb
