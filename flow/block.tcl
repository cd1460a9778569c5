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
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2
set blk $::env(BLOCK_DIR)
set flow [file dirname [file normalize [info script]]]
source $flow/pdn_rule.tcl
source $flow/rows.tcl
set top swante_block
set dh_site swante_dh
set kit_site CoreSite
set fill_cells {sg13g2_fill_8 sg13g2_fill_4 sg13g2_fill_2 sg13g2_fill_1}
set tie_cell sg13g2_tielo
set sweep_orients {R0 MY}
set sweep_kinds {short spacing clean}

# INPUTS
foreach f [list $kit/lef/sg13g2_tech.lef $kit/lef/sg13g2_stdcell.lef {*}$::env(BLOCK_LEFS) \
             $kit/lib/sg13g2_stdcell_typ_1p20V_25C.lib $blk/block.v $platform/pdn.tcl \
             $platform/make_tracks.tcl] {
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
# Square core at 40% utilisation, wide enough for the double-height cells with gaps between them
# and for two VDD stripes of the platform's grid, which repeat every 75.6 um from 51.4 um. Every
# good row takes two sweep cells, one under each of those stripes, so the sweep needs three rows
# per row cell, one more for the fixed columns and one spare.
set side [expr {sqrt($area / 0.40)}]
set core_w [expr {max($side, 2.0 * $dh_width + [llength $dh_insts] * 4 * $site_w, 140.0 * $dbu)}]
set nsites [expr {int(ceil($core_w / $site_w))}]
set dh_masters [lsort -unique [lmap inst $dh_insts {[$inst getMaster] getName}]]
set sweep_cells [expr {[llength $sweep_kinds] * [llength $sweep_orients] * [llength $dh_masters]}]
set sweep_rows [expr {$sweep_cells / 2}]
set nrows [expr {max(int(ceil($side / $row_h)), 2 * ($sweep_rows + 2))}]

# even number of CoreSite rows
if {$nrows % 2} { incr nrows }

# margin for the platform's core ring, 16.5 um wide, and the pins outside it
set mx [expr {40 * $site_w}]
set my [expr {6 * $row_h}]
set cx1 [expr {$mx + $nsites * $site_w}]
set cy1 [expr {$my + $nrows * $row_h}]
proc um {v} { return [expr {double($v) / $::dbu}] }
initialize_floorplan -site $kit_site -additional_sites $dh_site \
  -die_area [list 0 0 [um [expr {$cx1 + $mx}]] [um [expr {$cy1 + $my}]]] \
  -core_area [list [um $mx] [um $my] [um $cx1] [um $cy1]]
source $platform/make_tracks.tcl

# ROWS
set good_rows [good_dh_rows $block $dh_site]
puts "block.tcl: [llength $good_rows] $dh_site rows with VSS at the bottom"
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
# the platform's grid: Metal1 rails, TopMetal1 and TopMetal2 stripes, and a core ring
source $platform/pdn.tcl
pdngen

# STRIPE SWEEP
# Under each of the first two VDD stripes, whose centres fall at two phases on the site grid,
# one fixed cell per row cell, orientation and kind of clash (short, spacing, clean), so that
# the routed block shows flow/pdn_clear.tcl at work. A kind that one phase lacks goes under the
# other stripe; otherwise the emptier one takes it.
set vdd_centres [lrange [pdn_rule::stripe_centres $block VDD TopMetal1] 0 1]
if {[llength $vdd_centres] != 2} {
  die "the grid has [llength $vdd_centres] VDD stripes, two wanted"
}
set stacks [pdn_rule::stacks $block]

set free_rows {}
foreach r $good_rows {
  if {[lindex $r 0] != $y} { lappend free_rows $r }
}
set tie_net [odb::dbNet_create $block sweep_tie]
set tie [odb::dbInst_create $block [$db findMaster $tie_cell] sweep_tie]
[$tie findITerm L_LO] connect $tie_net

set sweep {}
set used {0 0}
foreach master_name $dh_masters {
  set master [$db findMaster $master_name]
  foreach orient $sweep_orients {
    # offsets of each kind under each stripe, from the first free row
    lassign [lindex $free_rows 0] probe_y probe_x
    set probe [odb::dbInst_create $block $master sweep_probe]
    $probe setOrient $orient
    $probe setLocation $probe_x $probe_y
    set found {}
    foreach centre $vdd_centres {
      if {[catch {pdn_rule::stack_at $stacks VDD $centre [expr {$probe_y + $row_h}]} stack]} {
        die $stack
      }
      set best [dict create]
      foreach hit [pdn_rule::sweep $tech $probe $stack $probe_x $site_w] {
        lassign $hit hx kind layer
        set miss [expr {abs($hx + [$master getWidth] / 2 - $centre)}]
        if {![dict exists $best $kind] || $miss < [lindex [dict get $best $kind] 1]} {
          dict set best $kind [list [expr {$hx - $probe_x}] $miss]
        }
      }
      lappend found $best
    }
    odb::dbInst_destroy $probe

    foreach kind $sweep_kinds {
      set choices {}
      foreach index {0 1} {
        if {[dict exists [lindex $found $index] $kind]} { lappend choices $index }
      }
      if {[llength $choices] == 0} {
        puts "block.tcl: sweep $master_name $orient: no $kind placement under either stripe"
        continue
      }
      set pick [lindex $choices 0]
      if {[llength $choices] == 2 && [lindex $used 1] < [lindex $used 0]} { set pick 1 }
      set row_index [lindex $used $pick]
      if {$row_index >= [llength $free_rows]} { die "no free row left for the stripe sweep" }
      lset used $pick [expr {$row_index + 1}]
      lassign [lindex $free_rows $row_index] ry rx
      set name sweep_${master_name}_${orient}_$kind
      set inst [odb::dbInst_create $block $master $name]
      foreach mterm [$master getMTerms] {
        if {[$mterm getSigType] eq "SIGNAL" && [$mterm getIoType] eq "INPUT"} {
          [$inst findITerm [$mterm getName]] connect $tie_net
        }
      }
      set centre [lindex $vdd_centres $pick]
      $inst setOrient $orient
      $inst setLocation [expr {$rx + [lindex [dict get [lindex $found $pick] $kind] 0]}] $ry
      $inst setPlacementStatus FIRM
      set phase [expr {($centre - $rx) % $site_w}]
      lassign [$inst getLocation] ix
      set offset [expr {($ix - ($centre - $phase)) / $site_w}]
      puts "block.tcl: sweep $name at ([um $ix], [um $ry]) $orient under the VDD stripe at\
        [um $centre], phase [um $phase], offset $offset sites: $kind"
      dict set dh_loc $name [list $ix $ry $orient]
      lappend sweep $inst
    }
  }
}
global_connect
puts "block.tcl: [llength $sweep] sweep cells, [lindex $used 0] and [lindex $used 1] under the\
  two stripes"

# The three AND2 cells share one function, so a resizer may swap or clone them; none may change.
set untouched 0
foreach inst [$block getInsts] {
  if {![string match swante_* [[$inst getMaster] getName]]} { continue }
  set_dont_touch [$inst getName]
  if {![$inst isDoNotTouch]} { die "set_dont_touch did not take on [$inst getName]" }
  incr untouched
}
puts "block.tcl: $untouched swante instances set dont_touch"

# PLACEMENT
place_pins -hor_layers Metal3 -ver_layers Metal2 -corner_avoidance [um $my] -min_distance 1
global_placement -density 0.5 -skip_io
detailed_placement
if {[catch {check_placement -verbose} err]} { die "check_placement: $err" }

# fixed cells still in place
dict for {name where} $dh_loc {
  set inst [$block findInst $name]
  if {[list {*}[$inst getLocation] [$inst getOrient]] ne $where} { die "$name was moved" }
}
puts "block.tcl: check_placement passed"

# fill
filler_placement $fill_cells
if {[catch {check_placement -verbose} err]} { die "check_placement after fill: $err" }
puts "block.tcl: check_placement passed after fill"

# ROUTING
# Every resize and legalization is done, so the grid's via stacks can be cleared.
set_routing_layers -signal Metal2-Metal5
global_route -allow_congestion -verbose
set ::env(SWANTE_LEFS) $::env(BLOCK_LEFS)
if {[catch {source $flow/pdn_clear.tcl} err]} { die $err }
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
