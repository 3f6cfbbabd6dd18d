# ---------------------------------------------------------------------------
# mim_side_high.tcl  MiM unit just over the kit limit
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] .. .. .. design cochlea.tcl]
foreach name {c1 c2} { dict set cochlea mimpair $name w 30.01 }
dict set cochlea unit mim w 30.01
