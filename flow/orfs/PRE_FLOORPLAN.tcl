source [file join [file dirname [info script]] swante.tcl]
swante::user_hook PRE_FLOORPLAN
swante::keep 1
