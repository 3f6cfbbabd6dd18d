# ---------------------------------------------------------------------------
# predict.test  wranel predict against hand calculations and the sizing
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib wranel predict.tcl]
set program  [file join $root bin wranel]
set baseline [file join $root tests cases sizing baseline.tcl]
set folder   [file join $root tests cases fit]
set sizes    [sizing::load $baseline]
set fits     [predict::fits $folder tt $sizes]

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

# The committed tt fit of nfet_01v8 has kappa = 0.79463, UT = 28.974 mV:
# g = (2/3) Ib kappa/(2 UT) = (2/3) 12e-9 0.79463/(2 0.028974)
#   = 9.53556e-9/0.086922 = 1.09702e-7 S
test predict-gm-hand {predict gm at 12 nA is the hand figure within 0.5%} -body {
    lassign [predict_command gm --ib 12e-9 --sizing $baseline] code text
    set gm [value $text gm]
    puts [format "predict gm at 12 nA: %.6g S, hand 1.09702e-07 S" $gm]
    list $code [within $gm 1.09702e-7 0.005]
} -result {0 1}

# Rn = (12/4) 0.028974/2e-9 = 43.461 MOhm, Rp = (13/4) 0.026829/2e-9 =
# 43.597 MOhm, in parallel 21.764 MOhm
test predict-req-hand {predict req at 2 nA is the hand figure within 0.5%} -body {
    lassign [predict_command req --ib 2e-9 --sizing $baseline] code text
    list $code [within [value $text req] 21.764e6 0.005]
} -result {0 1}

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
    set found [predict::tails $sizes [dict get $fits nfet]]
    set wrong {}
    foreach stage [dict get $sizes stages] amps [dict get $found tails] {
        if {![within $amps [dict get $stage ib] 0.001]} {
            lappend wrong [dict get $stage stage]
        }
    }
    list $wrong [within [dict get $found tilt] [dict get $sizes bias line_volts] 0.001] \
        [within [dict get $found line] [dict get $sizes bias line_amps] 0.001]
} -result {{} 1 1}

test predict-peaks-capacitors {predict peaks says that the extracted wiring capacitance is not counted} -body {
    lassign [predict_command peaks --sizing $baseline] code text
    list $code [regexp -line {^# C1 1\.99988e-12 F and C2 1\.99988e-12 F as drawn; .*not counted$} $text]
} -result {0 1}

test predict-corner {predict gm at ss reads the ss fit} -body {
    set fit [predict::fit $folder nfet_01v8 ss [dict get $sizes unit mos]]
    lassign [predict_command gm --ib 12e-9 --corner ss --sizing $baseline] code text
    list $code [within [value $text gm] \
        [expr {12e-9 * [dict get $fit kappa] / (3 * [dict get $fit ut])}] 1e-5]
} -result {0 1}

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
