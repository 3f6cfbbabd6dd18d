# ---------------------------------------------------------------------------
# fit.test  Subthreshold fit, its checks and its refusals
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib wranel fit.tcl]
set program   [file join $root bin wranel]
set committed [file join $root tests cases fit]
set stand_in  [file join $root tests cases fit_ngspice]
set runs      [makeDirectory fit]

# Exit code, output and error lines of bin/wranel ARGS
proc wranel {args} {
    set output [file join $::runs wranel.out]
    set errors [file join $::runs wranel.err]
    set code [catch {exec [info nameofexecutable] $::program {*}$args > $output 2> $errors}]
    set text {}
    foreach path [list $output $errors] {
        set channel [open $path]
        lappend text [string trimright [read $channel] \n]
        close $channel
    }
    return [list $code {*}$text]
}

# A refusal is one error line and leaves no fit file
proc refused {out args} {
    lassign [wranel fit {*}$args --out $out --run [file join $::runs run_refused]] \
        code output errors
    list $code [llength [split $errors \n]] [file exists $out] [file exists $out.partial] $errors
}

# Sweep file of an ideal exponential device, I = RATIO I0 exp((kappa VG - VS)/UT)
proc synthetic {path device kappa ut i0 {ratio 1.0}} {
    lassign $fit::gate g0 - gstep
    lassign $fit::source s0 - sstep
    set lines [list " v-sweep v(g) v(s) i(vd)"]
    for {set s 0} {$s < [fit::steps $fit::source]} {incr s} {
        set vs [expr {$s0 + $s * $sstep}]
        for {set g 0} {$g < [fit::steps $fit::gate]} {incr g} {
            set vg [expr {$g0 + $g * $gstep}]
            set current [expr {$ratio * $i0 * exp(($kappa * $vg - $vs) / $ut)}]
            set sign [expr {$device eq "pfet_01v8" ? 1 : -1}]
            set gate [fit::node $device $vg]
            lappend lines [format " %.8e %.8e %.8e %.8e" $gate $gate \
                [fit::node $device $vs] [expr {$sign * $current}]]
        }
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# The sweep of an ideal nfet with one garbled row after the grid
proc garbled {path} {
    synthetic $path nfet_01v8 0.7 0.030 1e-14
    set channel [open $path a]
    puts $channel " 1.0e+00 1.0e+00 4.0e-01 -1.2e-9x"
    close $channel
    return $path
}

proc near {value expected {bound 1e-6}} {
    expr {abs($value / $expected - 1) <= $bound}
}

# A fit dict at TEMP with UT at RATIO times kT/q
proc ut_at {ratio {temp 27}} {
    dict create device nfet_01v8 corner tt temp $temp kappa 0.8 \
        ut [expr {$ratio * [fit::thermal $temp]}]
}

set nwindow [dict get $fit::windows nfet_01v8]
set pwindow [dict get $fit::windows pfet_01v8]

# ---------------------------------------------------------------------------
# Known answers of the least squares
# ---------------------------------------------------------------------------

test fit-known-nfet {an ideal nfet of W/L = 2 gives back kappa, UT and I0 per square} -body {
    set path [synthetic [file join $runs ideal_n.txt] nfet_01v8 0.7 0.030 1e-14 2.0]
    set fit [fit::solve [fit::read_sweep $path nfet_01v8] 8.0 4.0 $nwindow]
    list [near [dict get $fit kappa] 0.7] [near [dict get $fit ut] 0.030] \
        [near [dict get $fit i0] 1e-14]
} -result {1 1 1}

test fit-known-pfet {an ideal pfet mirrored about VDD gives back the same fit} -body {
    set path [synthetic [file join $runs ideal_p.txt] pfet_01v8 0.75 0.027 1e-18]
    set fit [fit::solve [fit::read_sweep $path pfet_01v8] 4.0 4.0 $pwindow]
    list [near [dict get $fit kappa] 0.75] [near [dict get $fit ut] 0.027] \
        [near [dict get $fit i0] 1e-18]
} -result {1 1 1}

test fit-least-points {20 spread weak-inversion points fit and 19 are refused} -body {
    set path [synthetic [file join $runs ideal_n.txt] nfet_01v8 0.7 0.030 1e-14]
    set weak [fit::weak [fit::read_sweep $path nfet_01v8] $nwindow]
    set stride [expr {[llength $weak] / 20}]
    set spread {}
    for {set index 0} {[llength $spread] < 20} {incr index $stride} {
        lappend spread [lindex $weak $index]
    }
    set fit [fit::solve $spread 4.0 4.0 $nwindow]
    list [near [dict get $fit ut] 0.030] \
        [catch {fit::solve [lrange $spread 0 18] 4.0 4.0 $nwindow} message] $message
} -result {1 1 {fit: 19 points in weak inversion (1e-11 A to 2e-09 A), 20 needed}}

test fit-one-source {points at one source voltage do not separate kappa from UT} -body {
    set path [synthetic [file join $runs ideal_n.txt] nfet_01v8 0.7 0.030 1e-14]
    set weak [fit::weak [fit::read_sweep $path nfet_01v8] $nwindow]
    fit::solve [lsearch -all -inline -exact -index 1 -real $weak 0.0] 4.0 4.0 $nwindow
} -returnCodes error -result {fit: the weak-inversion points do not span both gate and source}

test fit-kappa-edge {a kappa of 0.99 fits and one of 1.01 is refused} -body {
    set path [synthetic [file join $runs edge.txt] nfet_01v8 0.99 0.030 1e-16]
    set fit [fit::solve [fit::read_sweep $path nfet_01v8] 4.0 4.0 $nwindow]
    set path [synthetic [file join $runs steep.txt] nfet_01v8 1.01 0.030 1e-16]
    list [near [dict get $fit kappa] 0.99] \
        [catch {fit::solve [fit::read_sweep $path nfet_01v8] 4.0 4.0 $nwindow} message] \
        [string match {fit: the weak-inversion points give no subthreshold slope *} $message]
} -result {1 1 1}

test fit-window-edges {the window keeps its two bounds and drops the points 1% past them} -body {
    lassign $nwindow low high
    set points [list [list 0.1 0.0 [expr {0.99 * $low}]] [list 0.2 0.0 $low] \
        [list 0.3 0.0 $high] [list 0.4 0.0 [expr {1.01 * $high}]]]
    lmap point [fit::weak $points $nwindow] {lindex $point 0}
} -result {0.2 0.3}

# ---------------------------------------------------------------------------
# Sweep output
# ---------------------------------------------------------------------------

test fit-sweep-missing {a missing sweep output fails} -body {
    fit::read_sweep [file join $runs none.txt] nfet_01v8
} -returnCodes error -match glob -result {fit: no sweep output *none.txt}

test fit-sweep-header {a sweep output with another header fails} -body {
    set path [file join $runs header.txt]
    set channel [open $path w]
    puts $channel " v-sweep v(g) v(d) i(vd)\n 0 0 0 0"
    close $channel
    fit::read_sweep $path nfet_01v8
} -returnCodes error -match glob -result {fit: *header.txt: the header is not 'v-sweep v(g) v(s) i(vd)'}

test fit-sweep-garbled {a row that is not four numbers fails} -body {
    fit::read_sweep [garbled [file join $runs garbled.txt]] nfet_01v8
} -returnCodes error -match glob -result {fit: *garbled.txt: line 1361 is not four numbers}

test fit-sweep-nan {a current of NaN fails} -body {
    set path [synthetic [file join $runs nan.txt] nfet_01v8 0.7 0.030 1e-14]
    set channel [open $path a]
    puts $channel " 1.0e+00 1.0e+00 4.0e-01 nan"
    close $channel
    fit::read_sweep $path nfet_01v8
} -returnCodes error -match glob -result {fit: *nan.txt: line 1361 is not four numbers}

test fit-sweep-short {a sweep that stops short of the grid fails} -body {
    set path [synthetic [file join $runs short.txt] nfet_01v8 0.7 0.030 1e-14]
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set channel [open $path w]
    puts $channel [join [lrange $lines 0 end-1] \n]
    close $channel
    fit::read_sweep $path nfet_01v8
} -returnCodes error -match glob -result {fit: *short.txt: 1358 points, the grid has 1359}

# ---------------------------------------------------------------------------
# Checks
# ---------------------------------------------------------------------------

test fit-thermal-inside {UT 14.9% above and below kT/q passes} -body {
    list [format %.3f [fit::check_thermal [ut_at 1.149]]] \
        [format %.3f [fit::check_thermal [ut_at 0.851 85]]]
} -result {0.149 -0.149}

test fit-thermal-above {UT 15.1% above kT/q fails} -body {
    fit::check_thermal [ut_at 1.151]
} -returnCodes error -result {fit: UT 29.77 mV is +15.1% from kT/q 25.86 mV at 27 C, past 15%}

test fit-thermal-below {UT 15.1% below kT/q at 85 C fails} -body {
    fit::check_thermal [ut_at 0.849 85]
} -returnCodes error -result {fit: UT 26.2 mV is -15.1% from kT/q 30.86 mV at 85 C, past 15%}

test fit-slope-inside {kappa/UT 9.9% from gm/ID passes, either side} -body {
    set fit {kappa 0.8 ut 0.029}
    set slope [expr {0.8 / 0.029}]
    list [format %.3f [fit::check_slope $fit [expr {$slope / 1.099}]]] \
        [format %.3f [fit::check_slope $fit [expr {$slope / 0.901}]]]
} -result {0.099 -0.099}

test fit-slope-high {kappa/UT 10.1% above gm/ID fails} -body {
    fit::check_slope {kappa 0.8 ut 0.029} [expr {0.8 / 0.029 / 1.101}]
} -returnCodes error -result {fit: kappa/UT 27.59 /V is +10.1% from ngspice's gm/ID 25.06 /V, past 10%}

test fit-slope-low {kappa/UT 10.1% below gm/ID fails} -body {
    fit::check_slope {kappa 0.8 ut 0.029} [expr {0.8 / 0.029 / 0.899}]
} -returnCodes error -result {fit: kappa/UT 27.59 /V is -10.1% from ngspice's gm/ID 30.69 /V, past 10%}

test fit-slope-garbled {a gm/ID that is no number fails} -body {
    fit::check_slope {kappa 0.8 ut 0.029} nan
} -returnCodes error -result {fit: gm/ID 'nan' is not a positive number}

test fit-rising-orders {the warmer fit's larger UT passes in either order} -body {
    set cool [ut_at 1.12 27]
    set warm [dict replace [ut_at 1.10 85] corner tt]
    list [format %.5f [fit::check_rising $cool $warm]] [format %.5f [fit::check_rising $warm $cool]]
} -result {0.00498 0.00498}

test fit-falling-orders {a warmer fit with the smaller UT fails in either order} -body {
    set cool [dict replace [ut_at 1.12 27] ut 0.0300]
    set warm [dict replace [ut_at 1.0 85] ut 0.0299]
    list [catch {fit::check_rising $cool $warm} one] [catch {fit::check_rising $warm $cool} other] \
        [expr {$one eq $other}] $one
} -result {1 1 1 {fit: UT 29.9 mV at 85 C is not above 30 mV at 27 C}}

test fit-rising-equal {an equal UT at the two temperatures, the bound, fails in either order} -body {
    set cool [dict replace [ut_at 1.12 27] ut 0.0300]
    set warm [dict replace [ut_at 1.0 85] ut 0.0300]
    list [catch {fit::check_rising $cool $warm} one] [catch {fit::check_rising $warm $cool} other] \
        [expr {$one eq $other}] $one
} -result {1 1 1 {fit: UT 30 mV at 85 C is not above 30 mV at 27 C}}

test fit-rising-same-temp {two fits at one temperature fail} -body {
    fit::check_rising [ut_at 1.1] [ut_at 1.2]
} -returnCodes error -result {fit: both fits are at 27 C}

test fit-bias-orders {the gm/ID point is at the middle source and nearest the window's middle, in either order} -body {
    lassign $nwindow low high
    set middle [expr {sqrt($low * $high)}]
    set points [list \
        [list 0.50 0.20 [expr {2.0 * $middle}]] \
        [list 0.45 0.20 [expr {0.7 * $middle}]] \
        [list 0.40 0.15 $middle]]
    list [fit::check_bias $points $nwindow] [fit::check_bias [lreverse $points] $nwindow]
} -result {{0.45 0.20} {0.45 0.20}}

# ---------------------------------------------------------------------------
# Fit files
# ---------------------------------------------------------------------------

set reference [dict create device nfet_01v8 corner tt temp 27 kit sky130A w 4.0 l 4.0 \
    window {10e-12 2e-9} points 173 kappa 0.8 i0 1.0e-13 ut 0.029 rms 0.04 check {}]

test fit-compare-inside {kappa, I0 and UT 0.9% off pass, worst reported in either order} -body {
    set one [dict replace $reference kappa [expr {0.8 * 1.005}] ut [expr {0.029 * 0.991}]]
    set other [dict replace $reference kappa [expr {0.8 * 0.991}] ut [expr {0.029 * 1.005}]]
    list [format %.4f [fit::compare $reference $one]] [format %.4f [fit::compare $reference $other]]
} -result {0.0090 0.0090}

foreach {key value message} {
    kappa 0.8088   {fit: kappa 0.8088 is +1.10% from the committed 0.8, past 1%}
    i0    0.989e-13 {fit: i0 9.89e-14 is -1.10% from the committed 1e-13, past 1%}
    ut    0.029319 {fit: ut 0.029319 is +1.10% from the committed 0.029, past 1%}
    corner ss      {fit: corner is 'ss', the committed fit has 'tt'}
    kit   nokit    {fit: kit is 'nokit', the committed fit has 'sky130A'}
} {
    test fit-compare-$key "a regenerated $key past the tolerance fails" -body {
        fit::compare $reference [dict replace $reference $key $value]
    } -returnCodes error -result $message
}

test fit-load-missing {a missing fit file fails} -body {
    fit::load [file join $runs none.tcl]
} -returnCodes error -result "fit: cannot read [file join $runs none.tcl]"

test fit-load-garbled {a fit file that is no Tcl fails} -body {
    set path [file join $runs garbled.tcl]
    set channel [open $path w]
    puts $channel "set fit \{kappa 0.8"
    close $channel
    fit::load $path
} -returnCodes error -match glob -result {fit: *garbled.tcl: missing close-brace}

test fit-load-field {a fit file without UT fails} -body {
    set path [fit::write [file join $runs no_ut.tcl] $reference "test"]
    set channel [open $path]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts $channel [regsub -line {^[ \t]+ut[ \t].*$} $text {}]
    close $channel
    fit::load $path
} -returnCodes error -match glob -result {fit: *no_ut.tcl: no ut}

test fit-load-number {a fit file whose kappa is no number fails} -body {
    fit::load [fit::write [file join $runs text.tcl] [dict replace $reference kappa high] "test"]
} -returnCodes error -match glob -result {fit: *text.tcl: kappa 'high' is not a positive number}

# ---------------------------------------------------------------------------
# Refusals of the command
# ---------------------------------------------------------------------------

set refused_fit [file join $runs refused.tcl]

test fit-unknown-device {an unknown device is refused} -body {
    refused $refused_fit --device nfet_3v3 --corner tt
} -result {1 1 0 0 {wranel: fit: unknown device 'nfet_3v3', expected nfet_01v8 or pfet_01v8}}

test fit-nokit {the made-up kit nokit is refused} -body {
    refused $refused_fit --device nfet_01v8 --corner tt --pdk nokit
} -result [list 1 1 0 0 "wranel: ngspice: no kit 'nokit' under $ngspice::pdk_root"]

test fit-corner {a corner that the kit lacks is refused} -body {
    refused $refused_fit --device nfet_01v8 --corner xx
} -result [list 1 1 0 0 "wranel: ngspice: the $ngspice::pdk library has no corner 'xx'"]

test fit-temp {a temperature that is no number is refused} -body {
    refused $refused_fit --device nfet_01v8 --corner tt --temp warm
} -result {1 1 0 0 {wranel: fit: temperature 'warm' is no number}}

test fit-usage {a missing device is refused with the usage line} -body {
    refused $refused_fit --corner tt
} -result {1 1 0 0 {wranel: usage: wranel fit --device nfet_01v8|pfet_01v8 --corner CORNER ?--temp C? ?--pdk KIT? ?--out FILE? ?--run FOLDER?}}

test fit-unknown-command {an unknown command of wranel is refused} -body {
    wranel sizes
} -result {1 {} {wranel: unknown command 'sizes', expected one of: characterise, fit, ideal, netlist, parasitics, predict, size}}

test fit-no-ngspice {ngspice missing from PATH is refused} -setup {
    set saved $env(PATH)
    set env(PATH) [makeDirectory empty_path]
} -body {
    refused $refused_fit --device nfet_01v8 --corner tt
} -cleanup {
    set env(PATH) $saved
} -result {1 1 0 0 {wranel: ngspice: not found on PATH}}

# The stand-in ngspice copies WRANEL_SWEEP, so the fit reads a prepared sweep
foreach {name what sweep message} {
    lost    "a run that left no sweep output" {} {wranel: fit: no sweep output *sweep.txt}
    garbled "a garbled sweep output"          garbled {wranel: fit: *sweep.txt: line 1361 is not four numbers}
    few     "too few weak-inversion points"   few {wranel: fit: 15 points in weak inversion (1e-11 A to 2e-09 A), 20 needed}
    hot     "a UT far from kT/q"              hot {wranel: fit: UT 40 mV is +54.6% from kT/q 25.86 mV at 27 C, past 15%}
} {
    test fit-stand-in-$name "$what is refused" -setup {
        set saved $env(PATH)
        set env(PATH) $stand_in:$env(PATH)
        switch -- $sweep {
            garbled {
                set env(WRANEL_SWEEP) [garbled [file join $runs stand_in_garbled.txt]]
            }
            few {
                set env(WRANEL_SWEEP) [synthetic [file join $runs few.txt] nfet_01v8 0.7 0.030 1e-4]
            }
            hot {
                set env(WRANEL_SWEEP) [synthetic [file join $runs hot.txt] nfet_01v8 0.7 0.040 1e-14]
            }
            default {
                set env(WRANEL_SWEEP) ""
            }
        }
    } -body {
        lassign [refused $refused_fit --device nfet_01v8 --corner tt] code lines file partial errors
        list $code $lines $file $partial [string match $message $errors] $errors
    } -cleanup {
        set env(PATH) $saved
        unset env(WRANEL_SWEEP)
    } -match glob -result {1 1 0 0 1 *}
}

# ---------------------------------------------------------------------------
# Committed fits, regenerated
# ---------------------------------------------------------------------------

foreach device $fit::devices {
    foreach corner {tt ss ff} {
        test fit-regenerate-$device-$corner "the $device fit at $corner matches the committed one" -body {
            set name ${device}_$corner
            set fit_file [file join $runs $name.tcl]
            lassign [wranel fit --device $device --corner $corner --out $fit_file \
                --run [file join $runs run_$name]] code output errors
            if {$code} {
                return $errors
            }
            set path [file join $committed $name.tcl]
            set channel [open $path]
            gets $channel first
            close $channel
            set fit [fit::load $fit_file]
            puts [format "fit %s %s: kappa %.4f, I0 %.4g A, UT %.3f mV, gm/ID check %s%%" \
                $device $corner [dict get $fit kappa] [dict get $fit i0] \
                [expr {1e3 * [dict get $fit ut]}] [dict get $fit check slope_error_pct]]
            fit::compare [fit::load $path] $fit
            set first
        } -result "# ${device}_$corner.tcl written by wranel: bin/wranel fit --device $device --corner $corner --temp 27"
    }
}

foreach device $fit::devices {
    test fit-85c-$device "the $device fit at 85 C has a larger UT than at 27 C" -body {
        set name ${device}_tt_85c
        set fit_file [file join $runs $name.tcl]
        lassign [wranel fit --device $device --corner tt --temp 85 --out $fit_file \
            --run [file join $runs run_$name]] code output errors
        if {$code} {
            return $errors
        }
        set rise [fit::check_rising [fit::load [file join $committed ${device}_tt.tcl]] \
            [fit::load $fit_file]]
        puts [format "fit %s tt 85 C: UT %.3f mV, %.2f mV above 27 C" $device \
            [expr {1e3 * [dict get [fit::load $fit_file] ut]}] [expr {1e3 * $rise}]]
        expr {$rise > 0}
    } -result 1
}

# ---------------------------------------------------------------------------
# The fits at the cells' currents
# ---------------------------------------------------------------------------

# kappa/UT of a committed tt fit against ngspice's gm/ID at one bias near
# 1 nA to 2 nA, above the pfet's window
foreach {device vg vs} {
    nfet_01v8 0.60 0.20
    pfet_01v8 1.00 0.20
} {
    test fit-nanoamp-$device "the $device fit's kappa/UT holds within 10% at about a nanoampere" -body {
        set fit [fit::load [file join $committed ${device}_tt.tcl]]
        set folder [file join $runs nanoamp_$device]
        set figures [ngspice::measure $folder [ngspice::deck $folder \
            [fit::point_deck $device tt 27 4.0 4.0 $vg $vs]]]
        set gm_over_id [expr {[dict get $figures gm_s] / [dict get $figures id_a]}]
        puts [format "fit %s tt at %.3g A: gm/ID %.4g /V, kappa/UT %.4g /V" $device \
            [dict get $figures id_a] $gm_over_id [expr {[dict get $fit kappa] / [dict get $fit ut]}]]
        expr {abs([fit::check_slope $fit $gm_over_id]) <= $fit::slope_bound}
    } -result 1
}

cleanupTests
