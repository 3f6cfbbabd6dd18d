# ---------------------------------------------------------------------------
# nan_size.tcl  Tail width of NaN, which Tcl reads as a double
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] baseline.tcl]
dict set cochlea ota tail w nan
