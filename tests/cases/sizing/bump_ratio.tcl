# ---------------------------------------------------------------------------
# bump_ratio.tcl  Bump of three units against one
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] baseline.tcl]
dict set cochlea ota bump units 3
