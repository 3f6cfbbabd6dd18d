# ---------------------------------------------------------------------------
# sink_area_low.tcl  Fluid-resistor bias sink of one unit, 16 um2
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] baseline.tcl]
dict set cochlea cres sink units 1
