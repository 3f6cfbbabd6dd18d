# ---------------------------------------------------------------------------
# body_missing.tcl  Fluid resistor with no body for its nfets
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] baseline.tcl]
dict unset cochlea cres body nfet
