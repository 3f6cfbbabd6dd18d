# ---------------------------------------------------------------------------
# tail_area_low.tcl  Tail gate area just under 32 um2
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] .. .. .. design cochlea.tcl]
foreach device {input bump tail load} { dict set cochlea ota $device w 3.99 }
dict set cochlea unit mos w 3.99
