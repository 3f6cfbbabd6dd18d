# ---------------------------------------------------------------------------
# non_numeric.tcl  Width written with a unit suffix
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] baseline.tcl]
dict set cochlea ota load w 4u
