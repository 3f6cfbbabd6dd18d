#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# agreement.tcl  wranel's gm, Req and tap peaks against ngspice
# ---------------------------------------------------------------------------

package require cmdline

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib wranel agreement.tcl]

set usage "tclsh checks/agreement.tcl ?--sizing FILE? ?--netlists FOLDER?\
    ?--fits FOLDER? ?--characterisation FOLDER? ?--corner CORNER? ?--run FOLDER?"
set spec [list \
    [list sizing.arg   [file join $root build sizing cochlea.tcl] "sizing file"] \
    [list netlists.arg [file join $root build spice] "folder of the netlists"] \
    [list fits.arg     [file join $root tests cases fit] "folder of the fits"] \
    [list characterisation.arg [file join $root tests cases characterise] \
        "folder of the characterisations"] \
    {corner.arg tt "process corner"} \
    [list run.arg      [file join $root build agreement] "run folder"]]
if {[catch {cmdline::getoptions argv $spec} values] || [llength $argv] > 0} {
    puts stderr "agreement: usage: $usage"
    exit 1
}

# A check that cannot run fails with one line
dict with values {}
if {[catch {agreement::run $sizing $netlists $fits $characterisation $corner $run $root} result]} {
    puts stderr "agreement: [lindex [split [string map {"agreement: " ""} $result] \n] 0]"
    exit 1
}
lassign $result passed lines
puts [join $lines \n]
exit [expr {!$passed}]
