# ---------------------------------------------------------------------------
# mim_unit.tcl  Sourced by the MiM cases, not a case of its own
# ---------------------------------------------------------------------------
# Loads the baseline and gives mim_unit SIDE, which draws the MiM unit and
# both capacitors' units SIDE um square.

source [file join [file dirname [info script]] baseline.tcl]

proc mim_unit {side} {
    global cochlea
    foreach key {{unit mim} {mimpair c1} {mimpair c2}} {
        dict set cochlea {*}$key w $side
        dict set cochlea {*}$key l $side
    }
}
