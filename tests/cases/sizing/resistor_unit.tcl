# ---------------------------------------------------------------------------
# resistor_unit.tcl  Bias-line resistor longer than the unit
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] baseline.tcl]
dict set cochlea biasseg resistor l 60.0
