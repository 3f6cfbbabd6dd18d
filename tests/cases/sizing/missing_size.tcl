# ---------------------------------------------------------------------------
# missing_size.tcl  Tail length left out
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] baseline.tcl]
dict unset cochlea ota tail l
