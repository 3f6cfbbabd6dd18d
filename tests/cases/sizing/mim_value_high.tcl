# ---------------------------------------------------------------------------
# mim_value_high.tcl  C1 drawn just over 1% over its value
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] mim_unit.tcl]
mim_unit 22.33
