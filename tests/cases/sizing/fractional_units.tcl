# ---------------------------------------------------------------------------
# fractional_units.tcl  A unit count that is not whole
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] baseline.tcl]
dict set cochlea ota tail units 2.5
