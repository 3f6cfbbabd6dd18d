# ---------------------------------------------------------------------------
# agreement.test  Judgement, decks and refusals of the agreement check
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib wranel agreement.tcl]
set check     [file join $root checks agreement.tcl]
set baseline  [file join $root tests cases sizing baseline.tcl]
set printouts [file join $root tests cases agreement]
set stand_in  [file join $root tests cases agreement_ngspice]
set fit_folder [file join $root tests cases fit]
set runs      [makeDirectory agreement]
set netlists  [makeDirectory agreement_netlists]
set sizes     [sizing::load $baseline]
netlist::write $sizes $netlists

# Rows of NAME with PREDICTED and SIMULATED pairs
proc rows {args} {
    set rows {}
    set k 0
    foreach {predicted simulated} $args {
        lappend rows [dict create name "row [incr k]" unit S predicted $predicted \
            simulated $simulated]
    }
    return $rows
}

# Verdict, worst line and failing lines of judged ROWS
proc verdict {rows} {
    lassign [agreement::judge $rows] passed lines
    list $passed [lsearch -inline -glob $lines {agreement worst_pct = *}] \
        [lsearch -all -inline -glob $lines {FAIL row*}]
}

# Exit code, standard output and error lines of the check with ARGS, in a
# run folder of its own
proc check_command {name args} {
    set output [file join $::runs $name.out]
    set errors [file join $::runs $name.err]
    set code [catch {exec [info nameofexecutable] $::check --sizing $::baseline \
        --netlists $::netlists --run [file join $::runs $name] {*}$args \
        > $output 2> $errors}]
    set text {}
    foreach path [list $output $errors] {
        set channel [open $path]
        lappend text [string trimright [read $channel] \n]
        close $channel
    }
    return [list $code {*}$text]
}

# A check that cannot run: exit 1, one error line, no verdict
proc refused {name args} {
    lassign [check_command $name {*}$args] code output errors
    list $code [llength [split $errors \n]] [string match *PASS* $output] $errors
}

# The check with the stand-in ngspice printing PRINTOUT
proc stand_in {name printout} {
    set saved $::env(PATH)
    set ::env(PATH) $::stand_in:$saved
    set ::env(WRANEL_PRINTOUT) [expr {$printout eq "" ? "" : [file join $::printouts $printout]}]
    try {
        return [refused $name]
    } finally {
        set ::env(PATH) $saved
        unset ::env(WRANEL_PRINTOUT)
    }
}

# ---------------------------------------------------------------------------
# Judgement
# ---------------------------------------------------------------------------

test agreement-bar-high {a prediction just over 5% high fails} -body {
    verdict [rows 1.0501 1.0]
} -result {0 {agreement worst_pct = 5.01} {{FAIL row 1: predicted 1.0501 S against ngspice's 1 S, +5.01%, over the 5% bar}}}

test agreement-bar-low {a prediction just over 5% low fails} -body {
    verdict [rows 0.9499 1.0]
} -result {0 {agreement worst_pct = 5.01} {{FAIL row 1: predicted 0.9499 S against ngspice's 1 S, -5.01%, over the 5% bar}}}

test agreement-bar-inside {predictions just inside 5% on each side pass} -body {
    verdict [rows 1.0499 1.0 0.9501 1.0]
} -result {1 {agreement worst_pct = 4.99} {}}

# The error is taken against the simulated value, so the two orders differ
test agreement-sense {predicted and simulated in both orders: +5.2% fails, -4.94% passes} -body {
    list [verdict [rows 1.052 1.0]] [verdict [rows 1.0 1.052]]
} -result {{0 {agreement worst_pct = 5.20} {{FAIL row 1: predicted 1.052 S against ngspice's 1 S, +5.20%, over the 5% bar}}} {1 {agreement worst_pct = 4.94} {}}}

test agreement-failure-first {a failing row first is caught} -body {
    verdict [rows 1.4 1.0 1.03 1.0]
} -result {0 {agreement worst_pct = 40.00} {{FAIL row 1: predicted 1.4 S against ngspice's 1 S, +40.00%, over the 5% bar}}}

test agreement-failure-last {a failing row last is caught} -body {
    verdict [rows 1.03 1.0 1.4 1.0]
} -result {0 {agreement worst_pct = 40.00} {{FAIL row 2: predicted 1.4 S against ngspice's 1 S, +40.00%, over the 5% bar}}}

test agreement-worst-either-order {the worst error is found whichever row holds it} -body {
    list [lindex [verdict [rows 1.03 1.0 0.88 1.0]] 1] [lindex [verdict [rows 0.88 1.0 1.03 1.0]] 1]
} -result {{agreement worst_pct = 12.00} {agreement worst_pct = 12.00}}

test agreement-patched-margin {the margin with UT for UT/kappa is printed beside the clean one} -body {
    set row [dict create name gm unit S predicted 1.0 simulated 1.0 patched 1.25]
    lindex [lindex [agreement::judge [list $row]] 1] 0
} -match glob -result {gm * +0.00%  margin   5.00 points; with UT for UT/kappa +25.00%, margin -20.00 points}

test agreement-garbled-values {a value that is no positive number cannot be judged} -body {
    lmap value {abc 0 -1e-9 NaN {}} {
        catch {agreement::judge [rows 1.0 $value]} message
        set message
    }
} -result {{agreement: row 1: the simulation 'abc' is not a positive number} {agreement: row 1: the simulation '0' is not a positive number} {agreement: row 1: the simulation '-1e-9' is not a positive number} {agreement: row 1: the simulation 'NaN' is not a positive number} {agreement: row 1: the simulation '' is not a positive number}}

test agreement-no-rows {nothing to judge is no pass} -body {
    agreement::judge {}
} -returnCodes error -result {agreement: no prediction to judge}

# ---------------------------------------------------------------------------
# Least fluid-resistor bias
# ---------------------------------------------------------------------------

# Sizing whose stages carry the fluid biases AMPS in order
proc fluid_stages {args} {
    set stages {}
    set k 0
    foreach amps $args {
        lappend stages [dict create stage [incr k] fluid $amps]
    }
    dict replace $::sizes stages $stages
}

test agreement-least-fluid {the least fluid bias is found whichever end of the sizing holds it} -body {
    list [agreement::least_fluid [fluid_stages 4.2e-10 2.1e-10 3.3e-10]] \
        [agreement::least_fluid [fluid_stages 2.1e-10 3.3e-10 4.2e-10]] \
        [agreement::least_fluid [fluid_stages 4.2e-10 3.3e-10 2.1e-10]]
} -result {2.1e-10 2.1e-10 2.1e-10}

test agreement-least-fluid-baseline {the baseline's least fluid bias is that of stage 16} -body {
    expr {[agreement::least_fluid $sizes] == [dict get [lindex [dict get $sizes stages] end] fluid]}
} -result 1

test agreement-no-stages {a sizing with no stages has no least bias} -body {
    lmap bad [list [dict remove $sizes stages] [dict replace $sizes stages {}]] {
        catch {agreement::least_fluid $bad} message
        set message
    }
} -result {{agreement: the sizing has no stages} {agreement: the sizing has no stages}}

test agreement-garbled-fluid {a fluid bias that is no positive number fails} -body {
    lmap value {4.2x-10 0 {}} {
        catch {agreement::least_fluid [fluid_stages 3.3e-10 $value]} message
        set message
    }
} -result {{agreement: stage 2: fluid '4.2x-10' is not a positive number} {agreement: stage 2: fluid '0' is not a positive number} {agreement: stage 2: fluid '' is not a positive number}}

# ---------------------------------------------------------------------------
# Decks in ngspice
# ---------------------------------------------------------------------------

# The gm deck in both orders: each current keeps its value, so a deck that
# lost the order or the alter would show here
test agreement-gm-orders {the gm deck gives each current the same gm in both orders} -body {
    foreach order {{2e-9 12e-9} {12e-9 2e-9}} label {first second} {
        set ordered($label) [agreement::simulate $runs gm_$label \
            [agreement::gm_deck $sizes tt $netlists $order]]
    }
    set low  [dict get $ordered(first) gm_1]
    set high [dict get $ordered(first) gm_2]
    puts [format "gm deck: %.5g S at 2 nA, %.5g S at 12 nA" $low $high]
    list [expr {abs([dict get $ordered(second) gm_2] / $low - 1) < 1e-3}] \
        [expr {abs([dict get $ordered(second) gm_1] / $high - 1) < 1e-3}] \
        [expr {$high / $low > 4 && $high / $low < 7}]
} -result {1 1 1}

# The req deck at the least fluid bias and 12 nA, in both orders
test agreement-req-orders {the req deck gives each current the same req in both orders} -body {
    set least [agreement::least_fluid $sizes]
    foreach order [list [list $least 12e-9] [list 12e-9 $least]] label {first second} {
        set ordered($label) [agreement::simulate $runs req_$label \
            [agreement::req_deck $sizes tt $netlists $order]]
    }
    set low  [dict get $ordered(first) req_1]
    set high [dict get $ordered(first) req_2]
    puts [format "req deck: %.5g Ohm at %.4g nA, %.5g Ohm at 12 nA" $low [expr {$least * 1e9}] $high]
    list [expr {abs([dict get $ordered(second) req_2] / $low - 1) < 1e-3}] \
        [expr {abs([dict get $ordered(second) req_1] / $high - 1) < 1e-3}] \
        [expr {$low > $high}]
} -result {1 1 1}

test agreement-no-stages-check {a sizing with no stages fails the check with one line} -setup {
    set channel [open $baseline]
    set text [read $channel]
    close $channel
    set start [string first "    stages \{" $text]
    set stageless [file join $runs stageless.tcl]
    set channel [open $stageless w]
    puts $channel "[string range $text 0 [expr {$start - 1}]]\}"
    close $channel
} -body {
    refused no_stages --sizing $stageless
} -result {1 1 0 {agreement: the sizing has no stages}}

test agreement-patch {the planted patch moves the formula and the characterised gm by exactly 1/kappa} -setup {
    set copy [makeDirectory patched]
    file copy -force [file join $root lib] $copy
    exec patch -d $copy -p1 -s -i [file join $root tests faults ut_for_ut_over_kappa.patch]
    set child [interp create]
} -body {
    $child eval [list source [file join $copy lib wranel ladder.tcl]]
    set fits [predict::fits $fit_folder tt $sizes]
    set data [characterise::of [file join $root tests cases characterise] tt $sizes]
    set slipped [$child eval [list predict::gm $sizes $fits 12e-9]]
    set curve [$child eval [list ladder::gm $sizes $fits $data 12e-9]]
    set kappa [dict get $fits nfet kappa]
    list [expr {abs($slipped * $kappa / [predict::gm $sizes $fits 12e-9] - 1) < 1e-12}] \
        [expr {abs($curve * $kappa / [ladder::gm $sizes $fits $data 12e-9] - 1) < 1e-12}]
} -cleanup {
    interp delete $child
} -result {1 1}

# ---------------------------------------------------------------------------
# A check that cannot run
# ---------------------------------------------------------------------------

test agreement-missing-netlist {a missing netlist fails with one line} -body {
    lassign [check_command missing_netlist --netlists [makeDirectory no_netlists]] code output errors
    list $code [llength [split $errors \n]] [string match *PASS* $output] $errors
} -match glob -result {1 1 0 {agreement: no netlist */ota.spice}}

test agreement-missing-fit {a missing fit fails with one line} -body {
    refused missing_fit --fits [makeDirectory no_fits]
} -match glob -result {1 1 0 {agreement: predict: no fit */nfet_01v8_tt.tcl}}

test agreement-missing-sizing {a missing sizing fails with one line} -body {
    refused missing_sizing --sizing [file join $root tests cases sizing absent.tcl]
} -match glob -result {1 1 0 {agreement: sizing: cannot read */absent.tcl}}

test agreement-no-ngspice {ngspice missing from PATH fails with one line} -setup {
    set saved $env(PATH)
    set env(PATH) [makeDirectory empty_path]
} -body {
    refused no_ngspice
} -cleanup {
    set env(PATH) $saved
} -result {1 1 0 {agreement: ngspice: not found on PATH}}

test agreement-garbled-value {a printed value that is no number fails with one line} -body {
    stand_in garbled_value garbled_value.txt
} -result {1 1 0 {agreement: ngspice: gm_1 = '1.8e-08x' is no number}}

test agreement-garbled-line {a printout without name = value lines fails with one line} -body {
    stand_in garbled_line garbled_line.txt
} -result {1 1 0 {agreement: ngspice: the run printed no figure}}

test agreement-missing-value {a printout that lacks one figure fails with one line} -body {
    stand_in one_value one_value.txt
} -result {1 1 0 {agreement: the gm run printed no gm_2}}

test agreement-silent {a run that prints nothing fails with one line} -body {
    stand_in silent empty.txt
} -result {1 1 0 {agreement: ngspice: the run printed no figure}}

test agreement-bad-option {an unknown option fails with one line} -body {
    refused bad_option --stages 16
} -match glob -result {1 1 0 {agreement: usage: *}}

cleanupTests
