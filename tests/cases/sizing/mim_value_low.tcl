# ---------------------------------------------------------------------------
# mim_value_low.tcl  C1 drawn just over 1% under its value
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] mim_unit.tcl]
mim_unit 22.09
