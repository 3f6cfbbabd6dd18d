# ---------------------------------------------------------------------------
# characterise.test  Characterised ota and fluid resistor, files and refusals
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib wranel ladder.tcl]
set program   [file join $root bin wranel]
set committed [file join $root tests cases characterise]
set runs      [makeDirectory characterise]
set sizes     [sizing::load [file join $root tests cases sizing baseline.tcl]]
set reference [characterise::load [file join $committed tt.tcl]]

proc near {value expected tolerance} {
    expr {abs($value / $expected - 1) <= $tolerance}
}

# The committed tt file with the first match of PATTERN, a line, replaced
# by REPLACEMENT, or cut after COUNT characters, written to NAME
proc edited {name pattern replacement {count ""}} {
    set channel [open [file join $::committed tt.tcl]]
    set text [read $channel]
    close $channel
    if {$count ne ""} {
        set text [string range $text 0 $count]
    } else {
        regsub -line $pattern $text $replacement text
    }
    set path [file join $::runs $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# ---------------------------------------------------------------------------
# Admittance
# ---------------------------------------------------------------------------

# (1+j) x + 2 y = 3 + j and x - j y = 1 - 2j hold at x = 1, y = 1 + j... by
# substitution: x = 1 - 2j + j y; the solver must return what satisfies both
test characterise-solve {the complex solver satisfies its system} -body {
    set matrix {{{1 1} {2 0}} {{1 0} {0 -1}}}
    set right {{{3 1}} {{1 -2}}}
    lassign [characterise::solve $matrix $right] x y
    set x [lindex $x 0]
    set y [lindex $y 0]
    set one [hd3::add [hd3::mul {1 1} $x] [hd3::mul {2 0} $y]]
    set two [hd3::add $x [hd3::mul {0 -1} $y]]
    expr {[hd3::magnitude [hd3::add $one {-3 -1}]] < 1e-12
        && [hd3::magnitude [hd3::add $two {-1 2}]] < 1e-12}
} -result 1

test characterise-singular {port voltages that do not span the ports fail} -body {
    characterise::solve {{{1 0} {2 0}} {{2 0} {4 0}}} {{{1 0}} {{1 0}}}
} -returnCodes error -result {characterise: the port voltages are singular}

# Y of a 2-port, the port voltages of two drives through sense resistors,
# and the currents they give: Y comes back from I V^-1
test characterise-admittance {the admittance comes back from the drives' voltages and currents} -body {
    set y {{{6e-8 2e-9} {-6.1e-8 -1e-9}} {{-6.2e-8 -2e-9} {6.3e-8 3e-9}}}
    set volts {{{0.9999 -2e-6} {6e-5 1e-6}} {{7e-5 2e-6} {0.9998 -3e-6}}}
    set amps {}
    foreach row $y {
        set line {}
        for {set drive 0} {$drive < 2} {incr drive} {
            set sum {0 0}
            foreach entry $row port {0 1} {
                set sum [hd3::add $sum [hd3::mul $entry [lindex $volts $port $drive]]]
            }
            lappend line $sum
        }
        lappend amps $line
    }
    set got [characterise::admittance $volts $amps]
    set worst 0.0
    foreach row $got want $y {
        foreach entry $row expected $want {
            set difference [hd3::magnitude [hd3::add $entry [hd3::mul {-1 0} $expected]]]
            set worst [expr {max($worst, $difference / [hd3::magnitude $expected])}]
        }
    }
    expr {$worst < 1e-9}
} -result 1

test characterise-hertz {the sweep steps ten points a decade from 10 Hz to 200 kHz} -body {
    set hertz [characterise::hertz]
    list [llength $hertz] [lindex $hertz 0] [format %.0f [lindex $hertz end]]
} -result {44 10.0 199526}

# ---------------------------------------------------------------------------
# Run output
# ---------------------------------------------------------------------------

proc rows_file {name text} {
    set path [file join $::runs $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

test characterise-rows {two rows of five numbers are read} -body {
    set path [rows_file good.txt " frequency vr_p vi_p ir_p ii_p\n 10 1 0 1e-8 0\n 12.5 1 0 1e-8 1e-12\n"]
    llength [characterise::rows $path {vr_p vi_p ir_p ii_p} 2]
} -result 2

test characterise-rows-missing {a missing output fails} -body {
    characterise::rows [file join $runs none.txt] {vr_p} 1
} -returnCodes error -match glob -result {characterise: no output *none.txt}

test characterise-rows-header {another header fails} -body {
    set path [rows_file header.txt " frequency vr_n vi_n ir_n ii_n\n 10 1 0 1e-8 0\n"]
    characterise::rows $path {vr_p vi_p ir_p ii_p} 1
} -returnCodes error -match glob -result {characterise: *header.txt: the header is not 'frequency vr_p vi_p ir_p ii_p'}

test characterise-rows-garbled {a row with a word that is no number fails} -body {
    set path [rows_file garbled.txt " frequency vr_p vi_p ir_p ii_p\n 10 1 0 nan 0\n"]
    characterise::rows $path {vr_p vi_p ir_p ii_p} 1
} -returnCodes error -match glob -result {characterise: *garbled.txt: a row is not 5 numbers}

test characterise-rows-short {a sweep that stops short fails} -body {
    set path [rows_file short.txt " frequency vr_p vi_p ir_p ii_p\n 10 1 0 1e-8 0\n"]
    characterise::rows $path {vr_p vi_p ir_p ii_p} 2
} -returnCodes error -match glob -result {characterise: *short.txt: 1 rows, the sweep has 2}

# ---------------------------------------------------------------------------
# Files
# ---------------------------------------------------------------------------

test characterise-load-missing {a missing characterisation fails} -body {
    characterise::load [file join $runs none.tcl]
} -returnCodes error -match glob -result {characterise: cannot read *none.tcl}

test characterise-load-garbled {a file that is no Tcl fails} -body {
    characterise::load [edited garbled.tcl {} {} 200]
} -returnCodes error -match glob -result {characterise: *garbled.tcl: missing close-brace}

test characterise-load-key {a file without its frequencies fails} -body {
    characterise::load [edited no_hertz.tcl {^    hertz .*$} {}]
} -returnCodes error -match glob -result {characterise: *no_hertz.tcl: no hertz}

test characterise-load-formula {a file whose recorded formula is no number fails} -body {
    characterise::load [edited formula.tcl {(per_amp )[0-9.e+-]+} {\1x}]
} -returnCodes error -match glob -result {characterise: *formula.tcl: the recorded formula per_amp is not a positive number}

test characterise-load-point-key {a current without its diode voltage fails} -body {
    characterise::load [edited no_vb.tcl {^            vb .*$} {}]
} -returnCodes error -match glob -result {characterise: *no_vb.tcl: current 1 has no vb}

test characterise-load-number {an ota entry that is no number fails} -body {
    characterise::load [edited ota_word.tcl {^(            ota_g +\{)[^ ]+} {\1x}]
} -returnCodes error -match glob -result {characterise: *ota_word.tcl: current 1: ota_g holds 'x', no number}

test characterise-load-order {currents that do not rise fail} -body {
    characterise::load [edited order.tcl {^(            ib +)1.77828e-09} {\19e-10}]
} -returnCodes error -match glob -result {characterise: *order.tcl: the currents do not rise at current 2}

test characterise-of-units {a characterisation of other unit counts is refused} -body {
    set other [dict set sizes cres bias_n units 13]
    characterise::of $committed tt $other
} -returnCodes error -match glob -result {characterise: *tt.tcl holds other cres units than the sizing's; run make characterise}

test characterise-of-corner {a file of another corner is refused} -body {
    set folder [file join $runs corner]
    file mkdir $folder
    file copy -force [file join $committed tt.tcl] [file join $folder ss.tcl]
    characterise::of $folder ss $sizes
} -returnCodes error -match glob -result {characterise: *ss.tcl is of sky130A tt, not sky130A ss}

test characterise-of-missing {a corner without a file is refused} -body {
    characterise::of $runs ff $sizes
} -returnCodes error -match glob -result {characterise: no characterisation *ff.tcl; run make characterise}

# ---------------------------------------------------------------------------
# Comparison
# ---------------------------------------------------------------------------

# Copy of the reference with entry INDEX of KEY at current 1 moved by
# SHARE of the largest entry of its group
proc moved {key index share} {
    set points [dict get $::reference points]
    set point [lindex $points 0]
    set values [dict get $point $key]
    set scale 0.0
    foreach value $values {
        set scale [expr {max($scale, abs($value))}]
    }
    lset values $index [expr {[lindex $values $index] + $share * $scale}]
    dict set point $key $values
    return [dict replace $::reference points [lreplace $points 0 0 $point]]
}

test characterise-compare-inside {entries 0.9% of their group's largest away pass in either order} -body {
    list [format %.4f [characterise::compare $reference [moved ota_g 6 0.009]]] \
        [format %.4f [characterise::compare [moved ota_g 6 0.009] $reference]] \
        [format %.4f [characterise::compare $reference [moved ota_c 0 -0.009]]]
} -result {0.0090 0.0090 0.0090}

test characterise-compare-past {an entry 1.1% of its group's largest away fails} -body {
    characterise::compare $reference [moved ota_g 7 0.011]
} -returnCodes error -match glob -result {characterise: current 1 ota_g * is +1.10% of the largest entry from the committed *, past 1%}

test characterise-compare-past-below {an entry 1.1% under fails too} -body {
    characterise::compare $reference [moved ota_c 0 -0.011]
} -returnCodes error -match glob -result {characterise: current 1 ota_c * is -1.10% of the largest entry from the committed *, past 1%}

test characterise-compare-units {a regenerated file of other units fails} -body {
    characterise::compare $reference [dict set reference cells cres bias_n units 13]
} -returnCodes error -result {characterise: the regenerated file holds other cres units}

# ---------------------------------------------------------------------------
# Recorded formulas
# ---------------------------------------------------------------------------

# The file records the formulas that the model scales by, so a formula
# changed and regenerated with the file must not pass unseen. Written out:
# g/Ib = 2 kappa/((4 + 2) UT) of the nfet fit, and R Ib,n of (12/4) UT,n
# in parallel with (13/4) UT,p.
foreach corner {tt ss ff} {
    test characterise-formula-$corner "the formulas recorded at $corner are those written out" -body {
        set data [characterise::load [file join $committed $corner.tcl]]
        set fit_folder [file join $root tests cases fit]
        set nfet [predict::fit $fit_folder nfet_01v8 $corner {w 4.0 l 4.0}]
        set pfet [predict::fit $fit_folder pfet_01v8 $corner {w 4.0 l 4.0}]
        set per_amp [expr {2 * [dict get $nfet kappa] / (6 * [dict get $nfet ut])}]
        set n [expr {12.0 / 4 * [dict get $nfet ut]}]
        set p [expr {13.0 / 4 * [dict get $pfet ut]}]
        list [near [dict get $data fit per_amp] $per_amp 1e-5] \
            [near [dict get $data fit r_ib] [expr {$n * $p / ($n + $p)}] 1e-5]
    } -result {1 1}
}

# ---------------------------------------------------------------------------
# Committed characterisations, regenerated
# ---------------------------------------------------------------------------

foreach corner {tt ss ff} {
    test characterise-regenerate-$corner "the characterisation at $corner matches the committed one" -body {
        set out [file join $runs $corner.tcl]
        exec [info nameofexecutable] $program characterise --corner $corner --out $out \
            --run [file join $runs run_$corner]
        set fresh [characterise::load $out]
        set worst [characterise::compare [characterise::load [file join $committed $corner.tcl]] $fresh]

        # The formulas against the curves at the baseline's end stages
        foreach index {0 end} {
            set amps [dict get [lindex [dict get $sizes stages] $index] ib]
            puts [format "characterise %s at %.4g nA: g/Ib %.4f of the formula, R Ib,n %.4f\
                of the formula" $corner [expr {$amps * 1e9}] \
                [ladder::value $fresh g_ratio $amps] [ladder::value $fresh r_ratio $amps]]
        }
        set channel [open $out]
        gets $channel first
        close $channel
        list [expr {$worst <= 0.01}] [string match "# $corner.tcl written by wranel: bin/wranel characterise --corner $corner *" $first]
    } -result {1 1}
}

cleanupTests
