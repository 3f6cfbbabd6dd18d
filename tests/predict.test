# ---------------------------------------------------------------------------
# predict.test  wranel predict against hand calculations and the sizing
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib wranel ladder.tcl]
set program  [file join $root bin wranel]
set baseline [file join $root tests cases sizing baseline.tcl]
set folder   [file join $root tests cases fit]
set sizes    [sizing::load $baseline]
set fits     [predict::fits $folder tt $sizes]
set data     [characterise::of [file join $root tests cases characterise] tt $sizes]

# Exit code, output and error text of bin/wranel predict ARGS
proc predict_command {args} {
    set code [catch {exec [info nameofexecutable] $::program predict {*}$args} text options]
    if {$code} {
        set text [string trim [lindex [split $text \n] 0]]
    }
    return [list $code $text]
}

# Value of the line NAME = value in TEXT
proc value {text name} {
    if {![regexp -line "^$name = (\\S+)$" $text - found]} {
        error "no line '$name = ...' in: $text"
    }
    return $found
}

proc within {value expected tolerance} {
    expr {abs($value / $expected - 1) <= $tolerance}
}

# ---------------------------------------------------------------------------
# Hand calculations
# ---------------------------------------------------------------------------

# The committed tt fit of nfet_01v8 has kappa = 0.79463, UT = 28.974 mV, so
# the formula g = (2/3) Ib kappa/(2 UT) is 1.09702e-7 S at 12 nA. The
# characterisation puts g/Ib at 8.72433 /V at 10 nA and 8.51238 /V at
# 17.7828 nA; 12 nA lies ln(1.2)/ln(1.77828) = 0.31673 of the way in log,
# so g/Ib = 8.65720 /V and g = 1.03886e-7 S, 0.9470 of the formula.
test predict-gm-hand {predict gm at 12 nA is the hand figure within 0.1%} -body {
    lassign [predict_command gm --ib 12e-9 --sizing $baseline] code text
    set gm [value $text gm]
    puts [format "predict gm at 12 nA: %.6g S, hand 1.03886e-07 S, formula 1.09702e-07 S" $gm]
    list $code [within $gm 1.03886e-7 0.001]
} -result {0 1}

# 2 nA in each bias device is a tail of 2 nA over 4/2 2/30, 15 nA. R Ib,n
# reads 0.0363317 V at 10 nA and 0.0368307 V at 17.7828 nA; 15 nA lies
# ln(1.5)/ln(1.77828) = 0.70436 of the way, so R = 0.0366832 V/2 nA =
# 18.3416 MOhm, 0.843 of the formula's 21.764 MOhm
test predict-req-hand {predict req at 2 nA is the hand figure within 0.1%} -body {
    lassign [predict_command req --ib 2e-9 --sizing $baseline] code text
    list $code [within [value $text req] 18.3416e6 0.001]
} -result {0 1}

test predict-gm-formula {the formula g = (2/3) Ib kappa/(2 UT) is 1.09702e-7 S at 12 nA} -body {
    within [predict::gm $sizes $fits 12e-9] 1.09702e-7 0.0005
} -result 1

# A plain pair, no middle branch, is Ib kappa/(2 UT)
test predict-gm-plain-pair {the model reduces to the plain pair at a ratio of 0} -body {
    set fit [dict get $fits nfet]
    within [predict::gm_per_amp $fit 0] \
        [expr {[dict get $fit kappa] / (2 * [dict get $fit ut])}] 1e-12
} -result 1

test predict-gm-linear {gm is six times as large at six times the current} -body {
    within [predict::gm $sizes $fits 12e-9] [expr {6 * [predict::gm $sizes $fits 2e-9]}] 1e-12
} -result 1

test predict-req-inverse {req at 12 nA is a sixth of req at 2 nA} -body {
    within [predict::req $sizes $fits 12e-9] [expr {[predict::req $sizes $fits 2e-9] / 6}] 1e-12
} -result 1

# ---------------------------------------------------------------------------
# Against the sizing
# ---------------------------------------------------------------------------

# The sizing and the prediction share one model, so at tt the predicted
# ladder is the sized one
test predict-peaks-sizing {predict peaks at tt are the sizing's peaks within 0.1%} -body {
    lassign [predict_command peaks --sizing $baseline] code text
    set wrong {}
    set k 0
    foreach stage [dict get $sizes stages] {
        incr k
        if {![within [value $text "peak $k"] [dict get $stage peak] 0.001]} {
            lappend wrong $k
        }
    }
    list $code $k $wrong
} -result {0 16 {}}

test predict-tails-sizing {stage tails and tilt from the references are the sizing's within 0.1%} -body {
    set found [ladder::tails $sizes $data]
    set wrong {}
    foreach stage [dict get $sizes stages] amps [dict get $found tails] {
        if {![within $amps [dict get $stage ib] 0.001]} {
            lappend wrong [dict get $stage stage]
        }
    }
    list $wrong [within [dict get $found tilt] [dict get $sizes bias line_volts] 0.001] \
        [within [dict get $found line] [dict get $sizes bias line_amps] 0.001]
} -result {{} 1 1}

test predict-peaks-capacitors {predict peaks names the view and the wiring that it counts} -body {
    lassign [predict_command peaks --sizing $baseline] code text
    lassign [predict_command peaks --view schematic --sizing $baseline] other schematic
    list $code [regexp -line {^# extracted view: C1 1\.99988e-12 F and C2 1\.99988e-12 F as drawn, wiring of the section A-B 9\.393e-14 F, B 8\.277e-14 F, E 1\.167e-13 F$} $text] \
        $other [regexp -line {^# schematic view: .* A-B 0 F, B 0 F, E 0 F$} $schematic] \
        [expr {[value $schematic "peak 1"] > 1.03 * [value $text "peak 1"]}]
} -result {0 1 0 1 1}

test predict-corner {predict gm at ss reads the ss fit and the ss characterisation} -body {
    set fit [predict::fit $folder nfet_01v8 ss [dict get $sizes unit mos]]
    set ss [characterise::of [file join $root tests cases characterise] ss $sizes]
    lassign [predict_command gm --ib 12e-9 --corner ss --sizing $baseline] code text
    set formula [expr {12e-9 * [dict get $fit kappa] / (3 * [dict get $fit ut])}]
    set ratio [expr {[ladder::value $ss g_per_amp 12e-9] / [dict get $ss fit per_amp]}]
    list $code [within [value $text gm] [expr {$formula * $ratio}] 1e-5]
} -result {0 1}

test predict-outside {a current outside the characterised range is refused with one line} -body {
    list [predict_command gm --ib 0.9e-9 --sizing $baseline] \
        [predict_command req --ib 50e-9 --sizing $baseline]
} -result {{1 {wranel: ladder: tail current 0.9e-9 A is outside the characterised 1 nA to 316.2 nA}} {1 {wranel: ladder: fluid-resistor bias 50e-9 A needs a tail of 3.75e-07 A, outside the characterised 1 nA to 316.2 nA}}}

test predict-view {a view other than schematic or extracted is refused} -body {
    predict_command peaks --view layout --sizing $baseline
} -result {1 {wranel: ladder: no view 'layout', only schematic or extracted}}

test predict-missing-characterisation {a missing characterisation is refused with one line} -body {
    predict_command gm --ib 2e-9 --sizing $baseline --characterisation [file join $root tests cases fit]
} -match glob -result {1 {wranel: characterise: no characterisation */fit/tt.tcl; run make characterise}}

test predict-missing-parasitics {a missing parasitics file is refused with one line} -body {
    predict_command peaks --sizing $baseline --parasitics [file join $root tests cases absent.tcl]
} -match glob -result {1 {wranel: parasitics: *absent.tcl*}}

# ---------------------------------------------------------------------------
# Refusals
# ---------------------------------------------------------------------------

test predict-no-current {predict gm without --ib is refused} -body {
    predict_command gm --sizing $baseline
} -match glob -result {1 {wranel: usage: wranel predict *}}

test predict-current-for-peaks {predict peaks with --ib is refused} -body {
    predict_command peaks --ib 1e-9 --sizing $baseline
} -match glob -result {1 {wranel: usage: wranel predict *}}

test predict-garbled-current {a current that is no positive number is refused} -body {
    list [predict_command gm --ib 2nA --sizing $baseline] \
        [predict_command req --ib -1e-9 --sizing $baseline]
} -result {{1 {wranel: predict: bias current '2nA' is not a positive number}} {1 {wranel: predict: bias current '-1e-9' is not a positive number}}}

test predict-unknown-quantity {an unknown quantity is refused} -body {
    predict_command swing --ib 1e-9
} -match glob -result {1 {wranel: usage: wranel predict *}}

test predict-missing-fit {a corner without a fit is refused with one line} -body {
    predict_command gm --ib 1e-9 --corner nocorner --sizing $baseline
} -match glob -result {1 {wranel: predict: no fit */nfet_01v8_nocorner.tcl}}

test predict-missing-sizing {a missing sizing is refused with one line} -body {
    predict_command peaks --sizing [file join $root tests cases sizing absent.tcl]
} -match glob -result {1 {wranel: sizing: cannot read */absent.tcl}}

test predict-fit-of-other-unit {a fit of another unit device is refused} -body {
    set other [dict replace $sizes unit [dict replace [dict get $sizes unit] mos {w 4.0 l 8.0}]]
    catch {predict::fits $folder tt $other} message
    set message
} -match glob -result {predict: */nfet_01v8_tt.tcl: l '4.0' is not the sizing's '8.0'}

cleanupTests
