# ---------------------------------------------------------------------------
# mim_side_high.tcl  MiM unit just over the kit's largest side
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] mim_unit.tcl]
mim_unit 30.01
