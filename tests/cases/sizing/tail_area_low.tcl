# ---------------------------------------------------------------------------
# tail_area_low.tcl  Tail gate area just under 32 um2
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] baseline.tcl]
dict set cochlea unit mos w 3.99
foreach cell {ota cres bias} {
    foreach device [dict keys [dict get $cochlea $cell]] {
        if {[dict exists $cochlea $cell $device w]} {
            dict set cochlea $cell $device w 3.99
        }
    }
}
