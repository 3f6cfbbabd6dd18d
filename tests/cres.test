# ---------------------------------------------------------------------------
# cres.test  wranel's swing estimate against the cres bench
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib wranel netlist.tcl]
source [file join $root lib wranel size.tcl]
set cases [file join $root tests cases sizing]
set runs  [makeDirectory cres]

# The cres bench at tt on the netlists of the sizing CASE, in a project
# folder of its own; the figures of the deck and of its post script
proc cres_bench {case} {
    set sizes [sizing::load [file join $::cases $case.tcl]]
    set project [file join $::runs $case project]
    netlist::write $sizes [file join $project build spice]
    set cells [lmap cell {ota cres} {file join $project build spice $cell.spice}]
    set folder [file join $::runs $case run]
    set text [ngspice::bench [file join $::root benches cres.sp] tt $cells $project]
    set figures [ngspice::measure $folder [ngspice::deck $folder $text]]
    set posted [exec [info nameofexecutable] [file join $::root benches cres_post.tcl] $folder]
    return [list $sizes [dict merge $figures [ngspice::figures $posted]]]
}

# Estimate and bench figure at each stage of ORDER, as {stage estimate
# measured ratio}, the bench figure found by the stage's own name
proc cres_pairs {sizes figures order} {
    set stages [dict get $sizes stages]
    lmap k $order {
        set stage [lindex $stages [expr {$k - 1}]]
        set estimate [expr {100 * [predict::cres_swing $sizes [dict get $sizes fits] \
            [dict get $stage g] [dict get $stage fluid] [dict get $stage f0]]}]
        set measured [dict get $figures swing_f0_s${k}_pct]
        list $k $estimate $measured [expr {$measured / $estimate}]
    }
}

# Within 35% either way: the estimate counts the tracking of GN, GP and T,
# and a factor of 2 must fail
proc cres_agree {pairs} {
    foreach pair $pairs {
        lassign $pair stage estimate measured ratio
        puts [format "cres swing at stage %d f0: estimate %.4g%%, bench %.4g%%, ratio %.3f" \
            $stage $estimate $measured $ratio]
        if {$ratio < 1 / 1.35 || $ratio > 1.35} {
            return 0
        }
    }
    return 1
}

lassign [cres_bench baseline] cres_sizes cres_figures
lassign [cres_bench body_substrate] cres_old_sizes cres_old_figures

test cres-swing-baseline {the estimate holds the bench at stage 1 and 16, in both orders} -body {
    list [cres_agree [cres_pairs $cres_sizes $cres_figures {1 16}]] \
        [cres_agree [cres_pairs $cres_sizes $cres_figures {16 1}]]
} -result {1 1}

test cres-swing-substrate {with the nfets on the substrate the estimate holds the bench's tenfold swing} -body {
    list [cres_agree [cres_pairs $cres_old_sizes $cres_old_figures {1 16}]] \
        [cres_agree [cres_pairs $cres_old_sizes $cres_old_figures {16 1}]] \
        [expr {[dict get $cres_old_figures swing_f0_pct] > 5 * [dict get $cres_figures swing_f0_pct]}]
} -result {1 1 1}

test cres-swing-sizing {the sizing holds the estimate of every stage, printed by wranel size} -body {
    set lines [size::stage_lines $cres_sizes]
    list [llength $lines] [llength [lsearch -all -regexp $lines { swing_pct 0\.1\d+$}]]
} -result {16 16}

test cres-swing-pfet-rail {no estimate for a cres whose pfets sit on VDD} -body {
    set sizes $cres_sizes
    dict set sizes cres body pfet VDD
    set stage [lindex [dict get $sizes stages] 0]
    predict::cres_swing $sizes [dict get $sizes fits] [dict get $stage g] [dict get $stage fluid] \
        [dict get $stage f0]
} -returnCodes error -result {predict: no swing estimate for a cres whose pfets are not on T}

cleanupTests
