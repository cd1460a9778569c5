source [file join [file dirname [info script]] swante.tcl]
swante::user_hook PRE_DETAIL_ROUTE

# Every resize, clone and legalization is done, so the grid's stacks can be cleared.
source [file join [file dirname [info script]] .. pdn_clear.tcl]

# Nothing resizes after this, and the final report's global_connect skips a dont_touch instance.
swante::keep 0
