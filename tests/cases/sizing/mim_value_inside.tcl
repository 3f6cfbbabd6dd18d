# ---------------------------------------------------------------------------
# mim_value_inside.tcl  C1 drawn just under 1% under its value
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] mim_unit.tcl]
mim_unit 22.11
