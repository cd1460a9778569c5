set root [file normalize [file join [file dirname [info script]] ..]]
source $root/flow/pdn_rule.tcl
source $root/flow/rows.tcl

# SETUP
# SWANTE_LEF_DIR holds swante_site.lef and the LEFs of the row cells in SWANTE_CELLS. Results go
# out as "case:" lines.
foreach v {PDK_ROOT FLOW_HOME CASE RUN_DIR SWANTE_LEF_DIR SWANTE_CELLS} {
  if {![info exists ::env($v)] || $::env($v) eq ""} { error "$v is not set" }
}
set kit $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set lef_dir $::env(SWANTE_LEF_DIR)
set run_dir $::env(RUN_DIR)
set cells $::env(SWANTE_CELLS)

proc cell_lefs {names} {
  set out {}
  foreach name $names { lappend out $::lef_dir/$name.lef }
  return $out
}

proc um {v} { return [expr {double($v) / 1000}] }

# DESIGN
# One instance of each cell named in $insts (instance master pairs), a square-ish core of
# core_w by ten swante_dh rows, and either the platform's grid or one stripe per net.
proc setup {insts core_w grid} {
  set handle [open $::run_dir/case.v w]
  puts $handle "module pdn_case ();"
  foreach {name master} $insts { puts $handle "  $master $name ();" }
  puts $handle "endmodule"
  close $handle

  read_lef $::kit/lef/sg13g2_tech.lef
  read_lef $::kit/lef/sg13g2_stdcell.lef
  read_lef $::lef_dir/swante_site.lef
  foreach lef [cell_lefs $::cells] { read_lef $lef }
  read_verilog $::run_dir/case.v
  link_design pdn_case

  set margin 24.96
  set core_h [expr {20 * 3.78}]
  initialize_floorplan -site CoreSite -additional_sites swante_dh \
    -die_area [list 0 0 [expr {$core_w + 2 * $margin}] [expr {$core_h + 2 * 22.68}]] \
    -core_area [list $margin 22.68 [expr {$margin + $core_w}] [expr {22.68 + $core_h}]]
  source $::env(FLOW_HOME)/platforms/ihp-sg13g2/make_tracks.tcl
  if {$grid eq "platform"} {
    source $::env(FLOW_HOME)/platforms/ihp-sg13g2/pdn.tcl
  } else {
    add_global_connection -net VDD -pin_pattern {^VDD$} -power
    add_global_connection -net VSS -pin_pattern {^VSS$} -ground
    global_connect
    set_voltage_domain -name CORE -power VDD -ground VSS
    define_pdn_grid -name core -voltage_domains CORE -pins TopMetal1
    add_pdn_stripe -grid core -layer Metal1 -width 0.44 -followpins
    add_pdn_stripe -grid core -layer TopMetal1 -width 2.2 -pitch 40 -offset 6 -spacing 4
    add_pdn_connect -grid core -layers {Metal1 TopMetal1}
  }
  pdngen
}

# {y x} of each good swante_dh row, bottom first
proc good_rows {} {
  return [lmap r [good_dh_rows [ord::get_db_block] swante_dh] {lrange $r 0 1}]
}

proc vdd_centres {} {
  return [pdn_rule::stripe_centres [ord::get_db_block] VDD TopMetal1]
}

proc vdd_stack {x y} {
  return [pdn_rule::stack_at [pdn_rule::stacks [ord::get_db_block]] VDD $x $y]
}

# DRCFILL shapes of a net that hold the point (x, y)
proc patches_at {net x y} {
  set count 0
  foreach swire [[[ord::get_db_block] findNet $net] getSWires] {
    foreach sbox [$swire getWires] {
      if {[$sbox isVia] || [$sbox getWireShapeType] ne "DRCFILL"} { continue }
      if {[$sbox xMin] <= $x && $x <= [$sbox xMax] && [$sbox yMin] <= $y && $y <= [$sbox yMax]} {
        incr count
      }
    }
  }
  return $count
}

proc vias_at {net x y} {
  if {[catch {pdn_rule::stack_at [pdn_rule::stacks [ord::get_db_block]] $net $x $y} stack]} {
    return 0
  }
  return [llength [dict get $stack vias]]
}

# on the site grid of the row at row_x
proc place {name x y orient {row_x {}}} {
  if {$row_x ne {}} { set x [expr {$row_x + round(double($x - $row_x) / 480) * 480}] }
  set inst [[ord::get_db_block] findInst $name]
  $inst setPlacementStatus PLACED
  $inst setOrient $orient
  $inst setLocation $x $y
  $inst setPlacementStatus FIRM
  return $inst
}

# swante_int_and2_1 with the first VDD stripe centred 3.88 um right of its origin, a short on
# Metal2; returns {row_y row_x centre}
proc int_left_of_stripe {} {
  setup {x2 swante_int_and2_1} 160.32 platform
  lassign [lindex [good_rows] 1] row_y row_x
  set centre [lindex [vdd_centres] 0]
  place x2 [expr {$centre - 3880}] $row_y R0
  return [list $row_y $row_x $centre]
}

proc report {name body} {
  if {[catch {uplevel 1 $body} result]} {
    puts "case: $name error $result"
  } else {
    puts "case: $name ok $result"
  }
}

set tech_lef $kit/lef/sg13g2_tech.lef
switch $::env(CASE) {
  gaps {
    # GAP RULE
    read_lef $tech_lef
    set tech [[ord::get_db] getTech]
    set metal2 [$tech findLayer Metal2]
    set pad {0 0 1840 290}
    foreach gap {200 210 220} {
      set trunk [list [expr {1840 + $gap}] -3000 [expr {1840 + $gap + 210}] 3000]
      puts "case: gap $gap [pdn_rule::gap_kind $metal2 $pad $trunk]"
      puts "case: gap_swapped $gap [pdn_rule::gap_kind $metal2 $trunk $pad]"
    }
    puts "case: overlap [pdn_rule::gap_kind $metal2 $pad {1700 -3000 1910 3000}]"
    puts "case: touch [pdn_rule::gap_kind $metal2 $pad {1840 -3000 2050 3000}]"
    puts "case: above [pdn_rule::gap_kind $metal2 $pad {500 495 710 3000}]"
    puts "case: corner [pdn_rule::gap_kind $metal2 $pad {1990 440 2200 3000}]"

    # wide case: 0.40 um wide, 1.2 um run, 0.22 um apart
    set wide {0 0 400 1200}
    puts "case: wide 220 [pdn_rule::gap_kind $metal2 $wide {620 0 830 1200}]"
    puts "case: wide 240 [pdn_rule::gap_kind $metal2 $wide {640 0 850 1200}]"
    puts "case: wide_short_run 220 [pdn_rule::gap_kind $metal2 $wide {620 400 830 800}]"
    puts "case: cut [pdn_rule::gap_kind [$tech findLayer Via1] {0 0 190 190} {400 0 590 190}]"
  }
  sweep {
    # EVERY CELL, ORIENTATION, PHASE AND OFFSET
    set insts {}
    foreach cell $cells { lappend insts sweep_$cell $cell }
    setup $insts 160.32 platform
    set block [ord::get_db_block]
    set tech [[ord::get_db] getTech]
    set site_w [[[lindex [$block getRows] 0] getSite] getWidth]
    lassign [lindex [good_rows] 1] row_y row_x
    set rail_y [expr {$row_y + 3780}]
    set centres [lrange [vdd_centres] 0 1]
    if {[llength $centres] != 2} { error "two VDD stripes wanted, found [llength $centres]" }
    foreach centre $centres {
      set stack [vdd_stack $centre $rail_y]
      set phase [expr {($centre - $row_x) % $site_w}]
      set edge [expr {$centre - $phase}]
      puts "case: stripe [um $centre] phase [um $phase]"
      foreach cell $cells {
        set inst [$block findInst sweep_$cell]
        foreach orient {R0 MX MY R180} {
          place sweep_$cell $edge $row_y $orient
          foreach hit [pdn_rule::sweep $tech $inst $stack $row_x $site_w] {
            lassign $hit x kind layer
            set offset [expr {($x - $edge) / $site_w}]
            puts "case: sweep $cell $orient [um $phase] $offset $kind $layer"
          }
        }
      }
    }
  }
  x2 {
    # STRIPE 3.88 UM RIGHT OF THE INT CELL
    lassign [int_left_of_stripe] row_y row_x centre
    set stack [vdd_stack $centre [expr {$row_y + 3780}]]
    puts "case: x2 origin [um [expr {$centre - 3880 - $row_x}]] kind\
      [pdn_rule::stack_kind [[ord::get_db] getTech] $stack [[ord::get_db_block] findInst x2]]"

    # worst shape in either order
    set tech [[ord::get_db] getTech]
    set inst [[ord::get_db_block] findInst x2]
    lassign [lindex [pdn_rule::inst_shapes $inst] 0] layer x0 y0 x1 y1
    set spacing [list $layer [expr {$x1 + 100}] $y0 [expr {$x1 + 300}] $y1]
    set short [list $layer $x0 $y0 $x1 $y1]
    set orders [list spacing_first [list $spacing $short] short_first [list $short $spacing]]
    foreach {name shapes} $orders {
      set stack [dict create shapes $shapes]
      puts "case: worst $name [lindex [pdn_rule::stack_kind $tech $stack $inst] 0]"
    }

    puts "case: x2 patches before [patches_at VDD $centre [expr {$row_y + 3780}]]"
    report x2 { pdn_rule::clear [cell_lefs $cells] }
    puts "case: x2 vias left [vias_at VDD $centre [expr {$row_y + 3780}]]"
    puts "case: x2 patches left [patches_at VDD $centre [expr {$row_y + 3780}]]"
  }
  shared_patch {
    # A PATCH THAT A KEPT STACK ALSO HOLDS
    # One DRCFILL shape from the removed stripe stack to the ring's stack on the same rail
    lassign [int_left_of_stripe] row_y row_x centre
    set rail_y [expr {$row_y + 3780}]
    set ring_x {}
    foreach stack [pdn_rule::stacks [ord::get_db_block]] {
      if {[dict get $stack net] eq "VDD" && [dict get $stack y] == $rail_y
          && [dict get $stack x] < $centre} {
        if {$ring_x eq {} || [dict get $stack x] > $ring_x} { set ring_x [dict get $stack x] }
      }
    }
    if {$ring_x eq {}} { error "no VDD stack left of the stripe on the rail" }
    set net [[ord::get_db_block] findNet VDD]
    set swire [lindex [$net getSWires] 0]
    set metal5 [[[ord::get_db] getTech] findLayer Metal5]
    odb::dbSBox_create $swire $metal5 $ring_x [expr {$rail_y - 100}] $centre \
      [expr {$rail_y + 100}] DRCFILL
    set mid [expr {($ring_x + $centre) / 2}]
    puts "case: shared_patch before [patches_at VDD $mid $rail_y] [patches_at VDD $centre $rail_y]"
    report shared_patch { pdn_rule::clear [cell_lefs $cells] }
    puts "case: shared_patch vias left [vias_at VDD $centre $rail_y] ring [vias_at VDD $ring_x $rail_y]"
    puts "case: shared_patch left [patches_at VDD $mid $rail_y] [patches_at VDD $centre $rail_y]"
  }
  hook {
    # THE ORFS HOOK WITH A DESIGN'S OWN
    int_left_of_stripe
    set inst [[ord::get_db_block] findInst x2]
    set_dont_touch x2
    set ::env(SWANTE_LEFS) [cell_lefs $cells]
    set ::env(SWANTE_USER_PRE_DETAIL_ROUTE_TCL) $root/tests/cases/orfs_user_hook.tcl
    report hook { source $root/flow/orfs/PRE_DETAIL_ROUTE.tcl }
    puts "case: hook dont_touch [$inst isDoNotTouch]"
  }
  order - order_swapped {
    # SHORT AND SPACING ON ONE STACK, EITHER INSTANCE FIRST
    set insts {wide swante_twin_and2_1 narrow swante_dom_and2_1}
    if {$::env(CASE) eq "order_swapped"} {
      set insts {narrow swante_dom_and2_1 wide swante_twin_and2_1}
    }
    setup $insts 160.32 platform
    lassign [lindex [good_rows] 1] row_y row_x
    set centre [lindex [vdd_centres] 0]
    set edge [expr {$centre - ($centre - $row_x) % 480}]
    place wide [expr {$edge - 8 * 480}] $row_y R0
    place narrow $edge $row_y R0
    report $::env(CASE) { pdn_rule::clear [cell_lefs $cells] }
  }
  only_via {
    # THE RAIL'S ONE VIA
    setup {lone swante_int_and2_1} 20.16 single
    lassign [lindex [good_rows] 1] row_y row_x
    set centre [lindex [vdd_centres] 0]
    place lone [expr {$centre - 3880}] $row_y R0 $row_x
    set ::env(SWANTE_LEFS) [cell_lefs $cells]
    report only_via { source $root/flow/pdn_clear.tcl }
  }
  only_via_clean {
    setup {lone swante_int_and2_1} 20.16 single
    lassign [lindex [good_rows] 1] row_y row_x
    set centre [lindex [vdd_centres] 0]
    place lone [expr {$centre + 4800}] $row_y R0 $row_x
    set ::env(SWANTE_LEFS) [cell_lefs $cells]
    report only_via_clean { source $root/flow/pdn_clear.tcl }
  }
  missing_lef {
    setup {lone swante_int_and2_1} 20.16 single
    lassign [lindex [good_rows] 1] row_y row_x
    place lone $row_x $row_y R0
    report missing_lef { pdn_rule::clear [list {*}[cell_lefs $cells] $::lef_dir/swante_none.lef] }
  }
  garbled_lef {
    setup {lone swante_int_and2_1} 20.16 single
    lassign [lindex [good_rows] 1] row_y row_x
    place lone $row_x $row_y R0
    set handle [open $run_dir/garbled.lef w]
    puts $handle "VERSION 5.7 ;\nMACR swante_int_and2_1\n  SIZE 4.320 BY"
    close $handle
    report garbled_lef { pdn_rule::clear [list $run_dir/garbled.lef] }
  }
  unknown_master {
    setup {lone swante_int_and2_1} 20.16 single
    lassign [lindex [good_rows] 1] row_y row_x
    place lone $row_x $row_y R0
    report unknown_master { pdn_rule::clear [cell_lefs {swante_dom_and2_1 swante_twin_and2_1}] }
  }
  unplaced {
    setup {lone swante_int_and2_1} 20.16 single
    report unplaced { pdn_rule::clear [cell_lefs $cells] }
  }
  no_lefs {
    setup {lone swante_int_and2_1} 20.16 single
    lassign [lindex [good_rows] 1] row_y row_x
    place lone $row_x $row_y R0
    unset -nocomplain ::env(SWANTE_LEFS) ::env(ADDITIONAL_LEFS)
    report no_lefs { source $root/flow/pdn_clear.tcl }
  }
  default {
    error "unknown case $::env(CASE)"
  }
}
