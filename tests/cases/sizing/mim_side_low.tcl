# ---------------------------------------------------------------------------
# mim_side_low.tcl  MiM unit just under the kit's smallest side
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] mim_unit.tcl]
mim_unit 1.99
