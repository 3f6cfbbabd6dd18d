# ---------------------------------------------------------------------------
# unknown_model.tcl  A device of another kit
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] baseline.tcl]
dict set cochlea ota tail model nokit_nfet
