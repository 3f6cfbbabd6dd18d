# ---------------------------------------------------------------------------
# body_substrate.tcl  Fluid resistor nfets on the substrate, as first built
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] baseline.tcl]
dict set cochlea cres body nfet VSS
