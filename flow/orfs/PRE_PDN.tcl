source [file join [file dirname [info script]] swante.tcl]
swante::user_hook PRE_PDN

# The grid's global_connect skips a dont_touch instance.
swante::keep 0
