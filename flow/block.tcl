# SETUP
proc die {msg} {
  puts stderr "block.tcl: ERROR: $msg"
  exit 1
}

foreach v {PDK_ROOT FLOW_HOME BLOCK_DIR BLOCK_LEFS} {
  if {![info exists ::env($v)] || $::env($v) eq ""} { die "$v is not set" }
}
set threads [expr {[info exists ::env(NUM_CORES)] ? $::env(NUM_CORES) : [exec nproc]}]
set_thread_count $threads

set kit $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set blk $::env(BLOCK_DIR)
set top swante_block
set dh_site swante_dh
set kit_site CoreSite
set fill_cells {sg13g2_fill_8 sg13g2_fill_4 sg13g2_fill_2 sg13g2_fill_1}

# INPUTS
foreach f [list $kit/lef/sg13g2_tech.lef $kit/lef/sg13g2_stdcell.lef {*}$::env(BLOCK_LEFS) \
             $kit/lib/sg13g2_stdcell_typ_1p20V_25C.lib $blk/block.v] {
  if {![file exists $f]} { die "missing input $f" }
}

read_lef $kit/lef/sg13g2_tech.lef
read_lef $kit/lef/sg13g2_stdcell.lef
foreach lef $::env(BLOCK_LEFS) { read_lef $lef }
read_liberty $kit/lib/sg13g2_stdcell_typ_1p20V_25C.lib
read_verilog $blk/block.v
link_design $top

set db [ord::get_db]
set tech [$db getTech]
set block [ord::get_db_block]
set dbu [$tech getDbUnitsPerMicron]

# SITES
proc find_site {name} {
  foreach lib [$::db getLibs] {
    set s [$lib findSite $name]
    if {$s ne "NULL"} { return $s }
  }
  die "site $name not found in the LEFs"
}
set kit_site_obj [find_site $kit_site]
set dh_site_obj [find_site $dh_site]
set site_w [$kit_site_obj getWidth]
set row_h [$kit_site_obj getHeight]
if {[$dh_site_obj getWidth] != $site_w || [$dh_site_obj getHeight] != 2 * $row_h} {
  die "$dh_site is not one $kit_site wide and two $kit_site tall"
}

# DOUBLE-HEIGHT INSTANCES
set dh_insts {}
set dh_width 0
set area 0
foreach inst [$block getInsts] {
  set m [$inst getMaster]
  set area [expr {$area + double([$m getWidth]) * [$m getHeight]}]
  set s [$m getSite]
  if {$s ne "NULL" && [$s getName] eq $dh_site} {
    lappend dh_insts $inst
    set dh_width [expr {$dh_width + [$m getWidth]}]
  }
}
if {[llength $dh_insts] == 0} { die "no instance on site $dh_site in $blk/block.v" }
puts "block.tcl: [llength $dh_insts] double-height instances, [llength [$block getInsts]] in all"

# FLOORPLAN
# square core at 40% utilisation
set side [expr {sqrt($area / 0.40)}]

# wide enough for the double-height cells with gaps between them
set core_w [expr {max($side, 2.0 * $dh_width + [llength $dh_insts] * 4 * $site_w)}]
set nsites [expr {int(ceil($core_w / $site_w))}]
set nrows [expr {int(ceil($side / $row_h))}]

# even number of CoreSite rows
if {$nrows % 2} { incr nrows }
set nrows [expr {max($nrows, 4)}]

# pin margin of ten sites and two rows
set mx [expr {10 * $site_w}]
set my [expr {2 * $row_h}]
set cx1 [expr {$mx + $nsites * $site_w}]
set cy1 [expr {$my + $nrows * $row_h}]
proc um {v} { return [expr {double($v) / $::dbu}] }
initialize_floorplan -site $kit_site -additional_sites $dh_site \
  -die_area [list 0 0 [um [expr {$cx1 + $mx}]] [um [expr {$cy1 + $my}]]] \
  -core_area [list [um $mx] [um $my] [um $cx1] [um $cy1]]
source $::env(FLOW_HOME)/platforms/ihp-sg13g2/make_tracks.tcl

# ROWS
# Keep only the swante_dh rows whose lower half is an R0 CoreSite row. That puts VSS at the
# bottom, so the double-height cell's VSS rails lie on the outside.
set core_rows {}
set dh_rows {}
foreach row [$block getRows] {
  set o [$row getOrigin]
  if {[[$row getSite] getName] eq $dh_site} {
    lappend dh_rows [list [lindex $o 1] [lindex $o 0] [$row getOrient] $row]
  } else {
    dict set core_rows [lindex $o 1] [$row getOrient]
  }
}
set good_rows {}
foreach r [lsort -integer -index 0 $dh_rows] {
  lassign $r y x orient row
  if {[dict exists $core_rows $y] && [dict get $core_rows $y] eq "R0"} {
    lappend good_rows $r
  }
}
puts "block.tcl: [dict size $core_rows] $kit_site rows, [llength $dh_rows] $dh_site rows,\
  [llength $good_rows] with VSS at the bottom"
if {[llength $good_rows] == 0} { die "no $dh_site row with an R0 $kit_site row at its origin" }

# FIXED COLUMNS
# middle good row, spread evenly
lassign [lindex $good_rows [expr {[llength $good_rows] / 2}]] y x0 orient row
set n [llength $dh_insts]
set free [expr {$nsites * $site_w - $dh_width}]
set gap_sites [expr {int(round(double($free) / ($n + 1) / $site_w))}]
set x $x0
set dh_loc {}
foreach inst $dh_insts {
  set x [expr {$x + $gap_sites * $site_w}]
  $inst setOrient $orient
  $inst setLocation $x $y
  $inst setPlacementStatus FIRM
  dict set dh_loc [$inst getName] [list $x $y $orient]
  puts "block.tcl: [$inst getName] ([[$inst getMaster] getName]) at\
    ([um $x], [um $y]) $orient on row [$row getName]"
  set x [expr {$x + [[$inst getMaster] getWidth]}]
}

# POWER
# supplies by pin name
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name CORE -power VDD -ground VSS

# Metal1 rails as wide as sg13g2_fill_1's
set fill1 [$db findMaster sg13g2_fill_1]
set rail_w [[[lindex [[$fill1 findMTerm VSS] getMPins] 0] getBBox] dy]

# TopMetal1 stripes
set tm1 [$tech findLayer TopMetal1]
set tm1_w [expr {2 * [$tm1 getWidth]}]
set stripe_pitch [expr {(($nsites * $site_w / 2) / $site_w) * $site_w}]
define_pdn_grid -name core -voltage_domains CORE -pins TopMetal1
add_pdn_stripe -grid core -layer Metal1 -width [um $rail_w] -followpins
add_pdn_stripe -grid core -layer TopMetal1 -width [um $tm1_w] -pitch [um $stripe_pitch] \
  -offset [um [expr {$stripe_pitch / 4}]] -extend_to_core_ring
add_pdn_connect -grid core -layers {Metal1 TopMetal1}
pdngen

# PLACEMENT
place_pins -hor_layers Metal3 -ver_layers Metal2 -corner_avoidance [um $my] -min_distance 1
global_placement -density 0.5 -skip_io
detailed_placement
if {[catch {check_placement -verbose} err]} { die "check_placement: $err" }

# fixed cells still in place
foreach inst $dh_insts {
  if {[list {*}[$inst getLocation] [$inst getOrient]] ne [dict get $dh_loc [$inst getName]]} {
    die "[$inst getName] was moved"
  }
}
puts "block.tcl: check_placement passed"

# fill
filler_placement $fill_cells
if {[catch {check_placement -verbose} err]} { die "check_placement after fill: $err" }
puts "block.tcl: check_placement passed after fill"

# ROUTING
set_routing_layers -signal Metal2-Metal5
global_route -allow_congestion -verbose
detailed_route -output_drc $blk/5_route_drc.rpt -verbose 1
set drvs [detailed_route_num_drvs]
puts "block.tcl: detailed_route left $drvs violations"
if {$drvs != 0} { die "$drvs routing DRC violations, see $blk/5_route_drc.rpt" }
if {![design_is_routed -verbose]} { die "unrouted nets" }
puts "block.tcl: every net is routed"

# OUTPUT
write_db $blk/6_final.odb
write_def $blk/6_final.def
puts "block.tcl: wrote $blk/6_final.odb and $blk/6_final.def"
