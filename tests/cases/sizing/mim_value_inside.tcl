# ---------------------------------------------------------------------------
# mim_value_inside.tcl  C1 drawn just under 1% under its value
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] .. .. .. design cochlea.tcl]
foreach name {c1 c2} {
    dict set cochlea mimpair $name w 22.11
    dict set cochlea mimpair $name l 22.11
}
dict set cochlea unit mim w 22.11
dict set cochlea unit mim l 22.11
