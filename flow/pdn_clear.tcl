source [file join [file dirname [info script]] pdn_rule.tcl]

# LEFS OF OUR CELLS
if {[info exists ::env(SWANTE_LEFS)] && $::env(SWANTE_LEFS) ne ""} {
  pdn_rule::clear $::env(SWANTE_LEFS)
} elseif {[info exists ::env(ADDITIONAL_LEFS)] && $::env(ADDITIONAL_LEFS) ne ""} {
  pdn_rule::clear $::env(ADDITIONAL_LEFS)
} else {
  pdn_rule::fail "set SWANTE_LEFS or ADDITIONAL_LEFS to the LEFs of the swante cells"
}
