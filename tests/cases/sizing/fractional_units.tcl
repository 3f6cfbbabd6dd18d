# ---------------------------------------------------------------------------
# fractional_units.tcl  A unit count that is not whole
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] .. .. .. design cochlea.tcl]
dict set cochlea ota tail units 2.5
