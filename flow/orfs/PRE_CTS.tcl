source [file join [file dirname [info script]] swante.tcl]
swante::user_hook PRE_CTS

# CTS cannot move the CLK pin of a dont_touch instance. The repair after it keeps off our
# masters through DONT_USE_CELLS, and POST_CTS sets dont_touch again.
swante::keep 0
