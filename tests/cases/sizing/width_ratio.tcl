# ---------------------------------------------------------------------------
# width_ratio.tcl  Bump ratio made by width
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] baseline.tcl]
dict set cochlea ota bump w 8.0
dict set cochlea ota bump units 1
