# ---------------------------------------------------------------------------
# body_rail.tcl  Fluid resistor nfets with their body on VDD
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] baseline.tcl]
dict set cochlea cres body nfet VDD
