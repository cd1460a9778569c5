source [file join [file dirname [info script]] swante.tcl]
swante::user_hook POST_CTS
swante::keep 1
