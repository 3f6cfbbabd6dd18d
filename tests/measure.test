# ---------------------------------------------------------------------------
# measure.test  Measurement include on ideal decks with known answers
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib wranel ngspice.tcl]
set cases [file join $root tests cases measure]
set runs  [makeDirectory measure]

proc figures {name} {
    ngspice::measure [file join $::runs $name] [file join $::cases $name.sp]
}

# Names that a run printed as NAME = value, whether or not it failed
proc printed {name} {
    set channel [open [file join $::runs $name run.log]]
    set text [read $channel]
    close $channel
    lmap {- found} [regexp -all -inline -line {^(\w+) = } $text] {set found}
}

# HD3 in percent of y = x + a x^3 for a 20 mV peak x
proc exact {a} {
    set cubic [expr {$a * 0.02 ** 2 / 4}]
    expr {100 * $cubic / (1 + 3 * $cubic)}
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

test measure-peak {band-pass peak at 1/(2 pi sqrt(L C)) within 0.1%} -body {
    set peak [dict get [figures poly_under] peak_hz]
    set expected [expr {1 / (2 * acos(-1) * sqrt(0.1 * 0.253303e-6))}]
    list [near $peak $expected [expr {0.001 * $expected}]] [format %.1f $expected]
} -result {1 1000.0}

test measure-poly-under {HD3 just under 1% reads within 0.002 of exact} -body {
    set found [figures poly_under]
    set value [dict get $found hd3_pct]
    list [near $value [exact 102.03] 0.002] [expr {$value < 1}] \
        [near [dict get $found hd3_second_pct] [exact 50] 0.002]
} -result {1 1 1}

test measure-poly-over {HD3 just over 1% reads within 0.002 of exact} -body {
    set value [dict get [figures poly_over] hd3_pct]
    list [near $value [exact 104.16] 0.002] [expr {$value > 1}]
} -result {1 1}

# Two resonances of unequal height, the larger one first and then second;
# each response is the sum of both, so the peak moves a little off 1 kHz
# and 3 kHz
test measure-peak-larger-first {the higher of two peaks is found when it comes first} -body {
    near [dict get [figures two_peaks_first] peak_hz] 1000 10
} -result 1

test measure-peak-larger-second {the higher of two peaks is found when it comes second} -body {
    near [dict get [figures two_peaks_second] peak_hz] 3000 30
} -result 1

# ---------------------------------------------------------------------------
# Worst of two biases
# ---------------------------------------------------------------------------

test measure-larger-first {larger HD3 at the first bias is the one printed} -body {
    set found [figures larger_first]
    list [near [dict get $found hd3_pct] [exact 80] 0.002] \
        [expr {[dict get $found hd3_pct] == [dict get $found hd3_first_pct]}]
} -result {1 1}

test measure-larger-second {larger HD3 at the second bias is the one printed} -body {
    set found [figures larger_second]
    list [near [dict get $found hd3_pct] [exact 80] 0.002] \
        [expr {[dict get $found hd3_pct] == [dict get $found hd3_second_pct]}]
} -result {1 1}

# ---------------------------------------------------------------------------
# Runs that must give no figure
# ---------------------------------------------------------------------------

test measure-tran-fails {a transient that stops part-way gives no figure} -body {
    list [catch {figures tran_fails}] [expr {"hd3_pct" in [printed tran_fails]}]
} -result {1 0}

test measure-missing-signal {a signal the run lacks gives no figure} -body {
    list [catch {figures missing_signal}] [expr {"hd3_pct" in [printed missing_signal]}]
} -result {1 0}

test measure-garbled-f0 {a frequency of zero gives no figure} -body {
    list [catch {figures garbled_f0}] [expr {"hd3_pct" in [printed garbled_f0]}]
} -result {1 0}

test measure-peak-edge {a peak at the edge of the sweep gives no figure} -body {
    list [catch {figures peak_at_edge}] [expr {"peak_hz" in [printed peak_at_edge]}]
} -result {1 0}

cleanupTests
