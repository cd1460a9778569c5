namespace eval swante {}

proc swante::insts {} {
  set out {}
  foreach inst [[ord::get_db_block] getInsts] {
    if {[string match swante_* [[$inst getMaster] getName]]} { lappend out $inst }
  }
  return $out
}

# The three AND2 cells share one function, so a timing repair could swap one for another.
proc swante::keep {on} {
  set insts [insts]
  foreach inst $insts {
    if {$on} {
      set_dont_touch [$inst getName]
    } else {
      unset_dont_touch [$inst getName]
    }
    if {[$inst isDoNotTouch] != $on} {
      error "swante: dont_touch did not change on [$inst getName]"
    }
  }
  puts "swante: [llength $insts] swante instances [expr {$on ? {set} : {lifted}}] dont_touch"
}

# a hook of the design's own, kept by swante.mk
proc swante::user_hook {name} {
  set var SWANTE_USER_${name}_TCL
  if {[info exists ::env($var)] && $::env($var) ne ""} {
    puts "swante: sourcing the design's $name hook $::env($var)"
    uplevel #0 [list source $::env($var)]
  }
}
