# ---------------------------------------------------------------------------
# hd3.test  Volterra estimate against the hd3 bench
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib wranel ngspice.tcl]
source [file join $root lib wranel hd3.tcl]
set runs [makeDirectory hd3]

# Curve i = v + e v^3 on a 0.1 mV grid over +-50 mV
proc cubic {e} {
    set volts {}
    set amps {}
    for {set k -500} {$k <= 500} {incr k} {
        set v [expr {$k * 1e-4}]
        lappend volts $v
        lappend amps [expr {$v + $e * $v ** 3}]
    }
    list $volts $amps
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# ---------------------------------------------------------------------------
# Curve harmonics
# ---------------------------------------------------------------------------

test hd3-curve-cubic {a cubic's ratio is (e A^2/4)/(1 + 3 e A^2/4) within 0.1%} -body {
    lassign [cubic 10] volts amps
    set cubic [expr {10 * 0.02 ** 2 / 4}]
    near [hd3::curve_ratio $volts $amps 0.02] [expr {$cubic / (1 + 3 * $cubic)}] 0.001
} -result 1

test hd3-curve-sign {a negative cubic gives a negative ratio} -body {
    lassign [cubic -10] volts amps
    expr {[hd3::curve_ratio $volts $amps 0.02] < 0}
} -result 1

test hd3-curve-span {a curve narrower than the cosine fails} -body {
    lassign [cubic 10] volts amps
    hd3::curve_ratio $volts $amps 0.06
} -returnCodes error -result {hd3: the curve does not span +-0.06 V}

test hd3-curve-zero {an amplitude of 0, the bound, is refused} -body {
    lassign [cubic 10] volts amps
    hd3::curve_ratio $volts $amps 0
} -returnCodes error -result {hd3: the amplitude 0 V is not positive}

test hd3-curve-order {voltages that do not rise fail} -body {
    hd3::curve_ratio {-0.1 0.1 0.0 0.2} {1 2 3 4} 0.05
} -returnCodes error -result {hd3: the curve's voltages do not rise at point 2}

test hd3-curve-garbled {a value that is no number fails} -body {
    hd3::curve_ratio {-0.1 0.0 0.1} {1 2x 3} 0.05
} -returnCodes error -result {hd3: '2x' is no number}

test hd3-curve-short {a curve of unequal lists fails} -body {
    hd3::curve_ratio {-0.1 0.0 0.1} {1 2} 0.05
} -returnCodes error -result {hd3: the curve needs three or more points of V and I, one for one}

# ---------------------------------------------------------------------------
# Section at Q = 1 by hand
# ---------------------------------------------------------------------------
# At s = 3j w0 the denominator is g (1 + 3j - 9) and |.| = g sqrt(73).

test hd3-section-equal {equal ratios give 2 h/sqrt(73)} -body {
    near [hd3::section 1e-7 1e-7 4e-12 4e-12 1e-3 1e-3] [expr {2e-3 / sqrt(73)}] 1e-9
} -result 1

test hd3-section-g1-only {g1 alone gives h/sqrt(73)} -body {
    near [hd3::section 1e-7 1e-7 4e-12 4e-12 1e-3 0] [expr {1e-3 / sqrt(73)}] 1e-9
} -result 1

test hd3-section-sense {opposite signs give 4 h/sqrt(73)} -body {
    near [hd3::section 1e-7 1e-7 4e-12 4e-12 1e-3 -1e-3] [expr {4e-3 / sqrt(73)}] 1e-9
} -result 1

test hd3-section-scale {the estimate does not move with the resonance} -body {
    near [hd3::section 3e-7 3e-7 2e-12 2e-12 1e-3 1e-3] \
        [hd3::section 1e-8 1e-8 8e-12 8e-12 1e-3 1e-3] 1e-9
} -result 1

test hd3-section-bad-g {a transconductance of zero fails} -body {
    hd3::section 0 1e-7 4e-12 4e-12 1e-3 1e-3
} -returnCodes error -result {hd3: '0' is not a positive g or C}

# ---------------------------------------------------------------------------
# Against the bench, schematic section at tt
# ---------------------------------------------------------------------------
# Both transconductors are alike and C1 = C2, so Q = 1, one curve serves for
# g1 and g2, and only the ratios count. It agreed within 7% when it was
# written; a factor of 2 on either side must fail.

set cells [lmap cell {ota mimpair section} {file join $root build spice $cell.spice}]

# Tail currents of the first and last stage from the bench's bias include
proc tails {} {
    set path [file join $::root build spice section_bias.spice]
    if {![file readable $path]} {
        error "hd3: no bias include $path; make writes it"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp -line {^\.param tail_first=(\S+) tail_last=(\S+)$} $text - first last]} {
        error "hd3: $path holds no tail_first and tail_last"
    }
    list $first $last
}

# Transfer deck at half of each tail, the current of the bench's reference.
# The case deck states the fixed biases that the bench had before it took
# the sizing's, so its two currents are replaced here. A deck that holds
# either line twice or not at all fails.
proc transfer_deck {} {
    lassign [tails] first last
    set text [ngspice::bench [file join $::root tests cases hd3 ota_transfer.sp] tt $::cells]
    foreach {pattern value} [list {(?n)^(Iref VDD VB )\S+$} [expr {$first / 2}] \
            {(?n)^(alter @iref\[dc\] = )\S+$} [expr {$last / 2}]] {
        if {[regsub -all $pattern $text "\\1[format %.6g $value]" text] != 1} {
            error "hd3: the transfer deck has no single line matching $pattern"
        }
    }
    return $text
}

proc curve {path} {
    set channel [open $path]
    set volts {}
    set amps {}
    foreach line [split [string trim [read $channel]] \n] {
        if {[llength $line] != 2} {
            error "hd3: '$line' in $path is not one V and one I"
        }
        lappend volts [lindex $line 0]
        lappend amps  [lindex $line 1]
    }
    close $channel
    list $volts $amps
}

test hd3-against-bench {Volterra estimate within 25% of the bench} -body {
    set folder [file join $runs transfer]
    ngspice::run $folder [ngspice::deck $folder [transfer_deck]]
    set folder [file join $runs bench]
    set bench [ngspice::measure $folder [ngspice::deck $folder [ngspice::bench \
        [file join $root benches hd3.sp] tt $cells]]]

    set rows {}
    set agree 1
    foreach stage {stage1 stage16} {
        lassign [curve [file join $runs transfer transfer_$stage.txt]] volts amps
        foreach level {20 29} amplitude {0.02 0.0292} {
            set ratio [hd3::curve_ratio $volts $amps $amplitude]
            set estimate [expr {100 * [hd3::section 1e-7 1e-7 4e-12 4e-12 $ratio $ratio]}]
            set measured [dict get $bench hd3_${level}mv_${stage}_pct]
            set quotient [expr {$measured / $estimate}]
            lappend rows [format "%s %smV ota %.4f%% bench %.5f%% estimate %.5f%% ratio %.3f" \
                $stage $level [expr {100 * $ratio}] $measured $estimate $quotient]
            if {$quotient < 0.8 || $quotient > 1.25} {
                set agree 0
            }
        }
    }
    puts [join $rows \n]
    set agree
} -result 1

cleanupTests
