# ---------------------------------------------------------------------------
# apex_side_high.tcl  C_t plate just over 30 um
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] baseline.tcl]
dict set cochlea apex ct w 30.01
