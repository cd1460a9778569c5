namespace eval pdn_rule {}

proc pdn_rule::fail {msg} {
  error "pdn_clear: $msg"
}

# LAYERS
# Metal2 and up, with the cuts from Via1 up. The stack's Metal1 pad lies inside the rail.
proc pdn_rule::checked_layer {layer} {
  switch [$layer getType] {
    ROUTING { return [expr {[$layer getRoutingLevel] >= 2}] }
    CUT {
      set lower [$layer getLowerLayer]
      return [expr {$lower ne "NULL" && [$lower getType] eq "ROUTING"}]
    }
  }
  return 0
}

# widest spacing of a layer, the farthest a clash can reach
proc pdn_rule::reach {layer} {
  return [expr {max([$layer getSpacing 1000000 1000000], [$layer getSpacing])}]
}

proc pdn_rule::margin {tech} {
  set most 0
  foreach layer [$tech getLayers] {
    if {[checked_layer $layer]} { set most [expr {max($most, [reach $layer])}] }
  }
  return $most
}

proc pdn_rule::via_of {box} {
  set via [$box getTechVia]
  if {$via eq "NULL"} { set via [$box getBlockVia] }
  return $via
}

# GAP RULE
# One shape of the stack against one shape of a cell on the same layer. Touching counts as a
# short. The required spacing comes from the tech LEF's table for the wider shape and the run
# the two shapes share; corners are measured straight across.
proc pdn_rule::gap_kind {layer a b} {
  lassign $a ax0 ay0 ax1 ay1
  lassign $b bx0 by0 bx1 by1
  set dx [expr {max($ax0 - $bx1, $bx0 - $ax1)}]
  set dy [expr {max($ay0 - $by1, $by0 - $ay1)}]
  if {$dx <= 0 && $dy <= 0} { return short }
  if {$dx > 0 && $dy > 0} {
    set run 0
    set distance [expr {hypot($dx, $dy)}]
  } elseif {$dx > 0} {
    set run [expr {-$dy}]
    set distance $dx
  } else {
    set run [expr {-$dx}]
    set distance $dy
  }
  if {[$layer getType] eq "CUT"} {
    set need [$layer getSpacing]
  } else {
    set width [expr {max(min($ax1 - $ax0, $ay1 - $ay0), min($bx1 - $bx0, $by1 - $by0))}]
    set need [$layer getSpacing $width $run]
  }
  if {$distance < $need} { return spacing }
  return clean
}

# MASTER SHAPES
# {layer x0 y0 x1 y1} in the master's own coordinates, on the checked layers
proc pdn_rule::box_shapes {box} {
  set out {}
  if {[$box isVia]} {
    lassign [$box getViaXY] vx vy
    foreach part [[via_of $box] getBoxes] {
      lappend out {*}[box_shapes_at $part $vx $vy]
    }
    return $out
  }
  return [box_shapes_at $box 0 0]
}

proc pdn_rule::box_shapes_at {box dx dy} {
  set layer [$box getTechLayer]
  if {$layer eq "NULL" || ![checked_layer $layer]} { return {} }
  return [list [list [$layer getName] [expr {[$box xMin] + $dx}] [expr {[$box yMin] + $dy}] \
                  [expr {[$box xMax] + $dx}] [expr {[$box yMax] + $dy}]]]
}

proc pdn_rule::master_shapes {master} {
  variable master_cache
  set name [$master getName]
  if {[info exists master_cache($name)]} { return $master_cache($name) }
  set out {}
  foreach box [$master getObstructions] {
    lappend out {*}[box_shapes $box]
  }
  foreach mterm [$master getMTerms] {
    foreach mpin [$mterm getMPins] {
      foreach box [$mpin getGeometry] {
        lappend out {*}[box_shapes $box]
      }
    }
  }
  set master_cache($name) $out
  return $out
}

# INSTANCE SHAPES
# The master's box maps onto the instance's box; only the four row orientations occur.
proc pdn_rule::inst_shapes {inst} {
  set master [$inst getMaster]
  set frame [$master getPlacementBoundary]
  set mx0 [$frame xMin]
  set my0 [$frame yMin]
  set mx1 [$frame xMax]
  set my1 [$frame yMax]
  set box [$inst getBBox]
  set ix0 [$box xMin]
  set iy0 [$box yMin]
  set orient [$inst getOrient]
  switch $orient {
    R0   { set fx 0; set fy 0 }
    MX   { set fx 0; set fy 1 }
    MY   { set fx 1; set fy 0 }
    R180 { set fx 1; set fy 1 }
    default { fail "[$inst getName]: orientation $orient is not a row orientation" }
  }
  set out {}
  foreach shape [master_shapes $master] {
    lassign $shape layer x0 y0 x1 y1
    if {$fx} {
      lassign [list [expr {$ix0 + $mx1 - $x1}] [expr {$ix0 + $mx1 - $x0}]] x0 x1
    } else {
      lassign [list [expr {$ix0 + $x0 - $mx0}] [expr {$ix0 + $x1 - $mx0}]] x0 x1
    }
    if {$fy} {
      lassign [list [expr {$iy0 + $my1 - $y1}] [expr {$iy0 + $my1 - $y0}]] y0 y1
    } else {
      lassign [list [expr {$iy0 + $y0 - $my0}] [expr {$iy0 + $y1 - $my0}]] y0 y1
    }
    lappend out [list $layer $x0 $y0 $x1 $y1]
  }
  return $out
}

# VIA STACKS
# Every via of a special net at one origin is one stack. A dict per stack holds net, x, y,
# its vias, its patches, its checked shapes, its Metal1 shapes and the box round its checked
# shapes. A patch is a DRCFILL shape of the net that pdngen drew over one of the stack's vias
# for minimum area (the platform's Metal5 patch).
proc pdn_rule::stacks {block} {
  set groups [dict create]
  set fills [dict create]
  foreach net [$block getNets] {
    if {![$net isSpecial]} { continue }
    foreach swire [$net getSWires] {
      foreach sbox [$swire getWires] {
        if {[$sbox isVia]} {
          lassign [$sbox getViaXY] vx vy
          dict lappend groups [list [$net getName] $vx $vy] $sbox
        } elseif {[$sbox getWireShapeType] eq "DRCFILL"} {
          dict lappend fills [$net getName] $sbox
        }
      }
    }
  }
  set out {}
  dict for {key vias} $groups {
    lassign $key net vx vy
    set shapes {}
    set rail_pads {}
    set parts {}
    foreach sbox $vias {
      foreach part [[via_of $sbox] getBoxes] {
        set layer [$part getTechLayer]
        set rect [list [expr {[$part xMin] + $vx}] [expr {[$part yMin] + $vy}] \
                      [expr {[$part xMax] + $vx}] [expr {[$part yMax] + $vy}]]
        lappend parts [list [$layer getName] {*}$rect]
        if {[$layer getType] eq "ROUTING" && [$layer getRoutingLevel] == 1} {
          lappend rail_pads $rect
        } elseif {[checked_layer $layer]} {
          lappend shapes [list [$layer getName] {*}$rect]
        }
      }
    }
    set patches {}
    if {[dict exists $fills $net]} {
      foreach sbox [dict get $fills $net] {
        set layer [$sbox getTechLayer]
        set rect [list [$sbox xMin] [$sbox yMin] [$sbox xMax] [$sbox yMax]]
        foreach part $parts {
          if {[lindex $part 0] eq [$layer getName] && [overlap $rect [lrange $part 1 end]]} {
            lappend patches $sbox
            if {[checked_layer $layer]} { lappend shapes [list [$layer getName] {*}$rect] }
            break
          }
        }
      }
    }
    set bbox {}
    foreach shape $shapes {
      lassign $shape layer x0 y0 x1 y1
      if {$bbox eq {}} {
        set bbox [list $x0 $y0 $x1 $y1]
      } else {
        lassign $bbox bx0 by0 bx1 by1
        set bbox [list [expr {min($bx0, $x0)}] [expr {min($by0, $y0)}] \
                      [expr {max($bx1, $x1)}] [expr {max($by1, $y1)}]]
      }
    }
    lappend out [dict create net $net x $vx y $vy vias $vias patches $patches shapes $shapes \
                   rail_pads $rail_pads bbox $bbox]
  }
  return $out
}

proc pdn_rule::stack_at {stacks net x y} {
  foreach stack $stacks {
    if {[dict get $stack net] eq $net && [dict get $stack x] == $x && [dict get $stack y] == $y} {
      return $stack
    }
  }
  fail "no $net via stack at ($x, $y)"
}

# centres of a net's stripes on one layer, left first
proc pdn_rule::stripe_centres {block net_name layer_name} {
  set out {}
  foreach swire [[$block findNet $net_name] getSWires] {
    foreach sbox [$swire getWires] {
      if {[$sbox isVia] || [$sbox getWireShapeType] ne "STRIPE"} { continue }
      if {[[$sbox getTechLayer] getName] ne $layer_name} { continue }
      lappend out [expr {([$sbox xMin] + [$sbox xMax]) / 2}]
    }
  }
  return [lsort -integer -unique $out]
}

# boxes that share area or an edge
proc pdn_rule::overlap {a b} {
  lassign $a ax0 ay0 ax1 ay1
  lassign $b bx0 by0 bx1 by1
  return [expr {$ax0 <= $bx1 && $bx0 <= $ax1 && $ay0 <= $by1 && $by0 <= $ay1}]
}

proc pdn_rule::near {a b margin} {
  if {$a eq {} || $b eq {}} { return 0 }
  lassign $a ax0 ay0 ax1 ay1
  lassign $b bx0 by0 bx1 by1
  return [expr {$ax0 < $bx1 + $margin && $bx0 < $ax1 + $margin &&
                $ay0 < $by1 + $margin && $by0 < $ay1 + $margin}]
}

proc pdn_rule::inst_box {inst} {
  set box [$inst getBBox]
  return [list [$box xMin] [$box yMin] [$box xMax] [$box yMax]]
}

# STACK AGAINST INSTANCE
# Returns {kind layer}, the worst over the stack's shapes: short, spacing or clean.
proc pdn_rule::stack_kind {tech stack inst} {
  set worst clean
  set where {}
  foreach pad [dict get $stack shapes] {
    set pad_layer [lindex $pad 0]
    set layer [$tech findLayer $pad_layer]
    foreach shape [inst_shapes $inst] {
      if {[lindex $shape 0] ne $pad_layer} { continue }
      set kind [gap_kind $layer [lrange $pad 1 end] [lrange $shape 1 end]]
      if {$kind eq "short"} { return [list short $pad_layer] }
      if {$kind eq "spacing" && $worst eq "clean"} {
        set worst spacing
        set where $pad_layer
      }
    }
  }
  return [list $worst $where]
}

# SWEEP
# A placement is within reach of a stack when the instance's box comes within the widest
# spacing of a stack shape on a layer that the master draws.
proc pdn_rule::within_reach {tech stack inst} {
  set layers {}
  foreach shape [master_shapes [$inst getMaster]] { dict set layers [lindex $shape 0] 1 }
  set box [inst_box $inst]
  foreach pad [dict get $stack shapes] {
    set name [lindex $pad 0]
    if {![dict exists $layers $name]} { continue }
    if {[near $box [lrange $pad 1 end] [reach [$tech findLayer $name]]]} { return 1 }
  }
  return 0
}

# Slides inst along its row, one site at a time, past one stack, and returns {x kind layer} for
# every site offset within reach. The instance goes back where it was.
proc pdn_rule::sweep {tech inst stack row_x site_width} {
  set margin [margin $tech]
  set width [[$inst getMaster] getWidth]
  lassign [dict get $stack bbox] sx0 sy0 sx1 sy1
  lassign [$inst getLocation] home_x home_y
  set status [$inst getPlacementStatus]
  $inst setPlacementStatus PLACED
  set first [expr {int(floor(double($sx0 - $margin - $width - $row_x) / $site_width))}]
  set last [expr {int(ceil(double($sx1 + $margin - $row_x) / $site_width))}]
  set out {}
  for {set k $first} {$k <= $last} {incr k} {
    set x [expr {$row_x + $k * $site_width}]
    $inst setLocation $x $home_y
    if {![within_reach $tech $stack $inst]} { continue }
    lappend out [list $x {*}[stack_kind $tech $stack $inst]]
  }
  $inst setLocation $home_x $home_y
  $inst setPlacementStatus $status
  return $out
}

# SWANTE MASTERS
proc pdn_rule::lef_macros {lefs} {
  if {[llength $lefs] == 0} { fail "no LEF of the swante cells given" }
  set names {}
  foreach lef $lefs {
    if {![file readable $lef]} { fail "missing LEF $lef" }
    set handle [open $lef]
    set text [read $handle]
    close $handle
    foreach {all name} [regexp -all -inline -line {^\s*MACRO\s+(\S+)} $text] {
      lappend names $name
    }
  }
  return $names
}

proc pdn_rule::swante_insts {block known} {
  set out {}
  foreach inst [$block getInsts] {
    set name [[$inst getMaster] getName]
    if {![string match swante_* $name]} { continue }
    if {$name ni $known} {
      fail "[$inst getName]: master $name is in none of the swante LEFs given"
    }
    if {![$inst isPlaced]} { fail "[$inst getName] ($name) is not placed" }
    lappend out $inst
  }
  return $out
}

# RAILS
# Metal1 followpins of each special net, each of which must keep a stack whose Metal1 pad it holds
proc pdn_rule::rails {block} {
  set out {}
  foreach net [$block getNets] {
    if {![$net isSpecial]} { continue }
    foreach swire [$net getSWires] {
      foreach sbox [$swire getWires] {
        if {[$sbox isVia] || [$sbox getWireShapeType] ne "FOLLOWPIN"} { continue }
        set layer [$sbox getTechLayer]
        if {[$layer getType] ne "ROUTING" || [$layer getRoutingLevel] != 1} { continue }
        lappend out [list [$net getName] [$sbox xMin] [$sbox yMin] [$sbox xMax] [$sbox yMax]]
      }
    }
  }
  return $out
}

proc pdn_rule::inside {inner outer} {
  lassign $inner ix0 iy0 ix1 iy1
  lassign $outer ox0 oy0 ox1 oy1
  return [expr {$ix0 >= $ox0 && $iy0 >= $oy0 && $ix1 <= $ox1 && $iy1 <= $oy1}]
}

# STEP
# Removes every stack that shorts or breaks spacing with a swante instance, then checks that
# each rail keeps a stack. Returns the count removed.
proc pdn_rule::clear {lefs} {
  set block [ord::get_db_block]
  if {$block eq "NULL"} { fail "no design loaded" }
  set tech [[ord::get_db] getTech]
  set dbu [$block getDbUnitsPerMicron]
  set insts [swante_insts $block [lef_macros $lefs]]
  set margin [margin $tech]
  set stacks [stacks $block]
  if {[llength $stacks] == 0} { fail "the block has no power-grid via" }
  set rails [rails $block]
  if {[llength $rails] == 0} { fail "the block has no Metal1 followpin rail" }

  # every Metal1 pad on a rail of its own net
  foreach stack $stacks {
    foreach pad [dict get $stack rail_pads] {
      set held 0
      foreach rail $rails {
        if {[lindex $rail 0] eq [dict get $stack net] && [inside $pad [lrange $rail 1 end]]} {
          set held 1
          break
        }
      }
      if {!$held} {
        fail "[dict get $stack net] stack at ([expr {double([dict get $stack x]) / $dbu}],\
          [expr {double([dict get $stack y]) / $dbu}]) has a Metal1 pad off its rails"
      }
    }
  }

  # clashes
  set removed 0
  set counts [dict create short 0 spacing 0]
  set kept {}
  set gone {}
  foreach stack $stacks {
    set hit {}
    foreach inst $insts {
      if {![near [inst_box $inst] [dict get $stack bbox] $margin]} { continue }
      lassign [stack_kind $tech $stack $inst] kind layer
      if {$kind eq "short" || ($kind eq "spacing" && $hit eq {})} {
        set hit [list $kind $layer $inst]
      }
      if {$kind eq "short"} { break }
    }
    if {$hit eq {}} {
      lappend kept $stack
      continue
    }
    lassign $hit kind layer inst
    puts [format "pdn_clear: removed %s stack at (%.3f, %.3f): %s on %s with %s (%s)" \
            [dict get $stack net] [expr {double([dict get $stack x]) / $dbu}] \
            [expr {double([dict get $stack y]) / $dbu}] $kind $layer [$inst getName] \
            [[$inst getMaster] getName]]
    lappend gone $stack
    dict incr counts $kind
    incr removed
  }

  # A stack goes whole, with its patches. A patch that a kept stack also holds stays.
  set held [dict create]
  foreach stack $kept {
    foreach sbox [dict get $stack patches] { dict set held $sbox 1 }
  }
  set patches 0
  foreach stack $gone {
    foreach sbox [dict get $stack vias] { odb::dbSBox_destroy $sbox }
    foreach sbox [dict get $stack patches] {
      if {[dict exists $held $sbox]} { continue }
      dict set held $sbox 1
      odb::dbSBox_destroy $sbox
      incr patches
    }
  }

  # rails left with a via
  set bare 0
  foreach rail $rails {
    lassign $rail net x0 y0 x1 y1
    set held 0
    foreach stack $kept {
      if {[dict get $stack net] ne $net} { continue }
      foreach pad [dict get $stack rail_pads] {
        if {[inside $pad [lrange $rail 1 end]]} { set held 1; break }
      }
      if {$held} { break }
    }
    if {!$held} {
      puts stderr [format "pdn_clear: %s rail from (%.3f, %.3f) to (%.3f, %.3f) keeps no via" \
                     $net [expr {double($x0) / $dbu}] [expr {double($y0) / $dbu}] \
                     [expr {double($x1) / $dbu}] [expr {double($y1) / $dbu}]]
      incr bare
    }
  }
  puts "pdn_clear: [llength $insts] swante instances, [llength $stacks] stacks,\
    removed $removed ([dict get $counts short] short, [dict get $counts spacing] spacing)\
    with $patches patches, [llength $rails] rails"
  if {$bare} { fail "$bare rails keep no via to the grid" }
  return $removed
}
