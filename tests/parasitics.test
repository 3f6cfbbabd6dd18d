# ---------------------------------------------------------------------------
# parasitics.test  Wiring capacitance read from the extraction
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib wranel parasitics.tcl]
set cases     [file join $root tests cases parasitics]
set committed [file join $cases section.tcl]
set extracted [file join $root build extracted section.spice]
set runs      [makeDirectory parasitics]

# Six values in fF, rounded for comparison
proc femto {values} {
    lmap key $parasitics::keys {format %.4g [expr {1e15 * [dict get $values $key]}]}
}

proc first_line {path} {
    set channel [open $path]
    gets $channel line
    close $channel
    return $line
}

set reference [dict create cell section source known.spice \
    ab 1e-13 ae 2e-15 be 1e-14 a 3e-15 b 4e-14 e 5e-14]

# ---------------------------------------------------------------------------
# Extracted netlists
# ---------------------------------------------------------------------------

test parasitics-known {a hand-written section gives every known sum} -body {
    femto [parasitics::read_extracted [file join $cases known.spice]]
} -result {11.5 2 500 3.25 5 7}

test parasitics-suffixes {every scale suffix is read, in either case} -body {
    lmap text {2.5 1.5f 0.5P 3n 4u 2m 3k 1MEG 2g 1t .5e-3p} {
        format %.6g [parasitics::value $text]
    }
} -result {2.5 1.5e-15 5e-13 3e-09 4e-06 0.002 3000 1e+06 2e+09 1e+12 5e-16}

test parasitics-continued {a value on a continuation line is read} -body {
    femto [parasitics::read_extracted [file join $cases continued.spice]]
} -result {10 0 0 3 0 0}

test parasitics-missing {a missing netlist fails} -body {
    parasitics::read_extracted [file join $runs none.spice]
} -returnCodes error -result "parasitics: cannot read [file join $runs none.spice]"

test parasitics-garbled {a capacitor value that is no number fails} -body {
    parasitics::read_extracted [file join $cases garbled.spice]
} -returnCodes error -match glob \
    -result {parasitics: *garbled.spice: line 4: capacitor value '2.3e-1x5' is no number}

test parasitics-short-line {a capacitor line with one node fails} -body {
    parasitics::read_extracted [file join $cases short_line.spice]
} -returnCodes error -match glob \
    -result {parasitics: *short_line.spice: line 4 is not 'Cname node node value'}

test parasitics-no-subckt {a netlist with no .subckt line fails} -body {
    parasitics::read_extracted [file join $cases no_subckt.spice]
} -returnCodes error -match glob -result {parasitics: *no_subckt.spice: no .subckt section line}

test parasitics-no-ends {a section cut off before .ends fails} -body {
    parasitics::read_extracted [file join $cases no_ends.spice]
} -returnCodes error -match glob \
    -result {parasitics: *no_ends.spice: the section subcircuit has no .ends}

test parasitics-hierarchical {a second subcircuit fails} -body {
    parasitics::read_extracted [file join $cases hierarchical.spice]
} -returnCodes error -match glob \
    -result {parasitics: *hierarchical.spice: line 2: subcircuit 'ota' besides one section, so the section is not extracted flat}

test parasitics-no-signal {a netlist with no capacitor on A, B or E fails} -body {
    parasitics::read_extracted [file join $cases no_signal.spice]
} -returnCodes error -match glob -result {parasitics: *no_signal.spice: no capacitor touches A, B, E}

# ---------------------------------------------------------------------------
# Parasitics files
# ---------------------------------------------------------------------------

test parasitics-round-trip {written values load back with their first line} -body {
    set path [parasitics::write [file join $runs trip.tcl] \
        [dict replace $reference ab 1.234567891e-13] "test command"]
    set values [parasitics::load $path]
    list [first_line $path] [dict get $values cell] [dict get $values source] \
        [dict get $values ab] [femto $values]
} -result {{# trip.tcl written by wranel: test command} section known.spice 1.23457e-13 {123.5 2 10 3 40 50}}

test parasitics-write-refused {a negative value is refused and leaves no file} -body {
    set path [file join $runs refused.tcl]
    list [catch {parasitics::write $path [dict replace $reference e -1e-15] "test"} message] \
        $message [file exists $path] [file exists $path.partial]
} -match glob -result {1 {parasitics: values for *refused.tcl: e '-1e-15' is not a number of 0 or more} 0 0}

test parasitics-load-key {a file without be fails} -body {
    set path [parasitics::write [file join $runs no_be.tcl] $reference "test"]
    set channel [open $path]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts $channel [regsub -line {^[ \t]+be[ \t].*$} $text {}]
    close $channel
    parasitics::load $path
} -returnCodes error -match glob -result {parasitics: *no_be.tcl: no be}

test parasitics-load-number {a file whose ae is no number fails} -body {
    set path [file join $runs word.tcl]
    set channel [open $path w]
    puts $channel "set parasitics {cell section source x ab 1e-13 ae high be 0 a 0 b 0 e 0}"
    close $channel
    parasitics::load $path
} -returnCodes error -match glob -result {parasitics: *word.tcl: ae 'high' is not a number of 0 or more}

test parasitics-load-missing {a missing file fails} -body {
    parasitics::load [file join $runs none.tcl]
} -returnCodes error -result "parasitics: cannot read [file join $runs none.tcl]"

# ---------------------------------------------------------------------------
# Comparison
# ---------------------------------------------------------------------------

test parasitics-compare-inside {values 0.98% apart pass above and below, in either order} -body {
    set higher [dict replace $reference ab 1.0098e-13]
    set lower  [dict replace $reference ab 0.9902e-13]
    lmap pair [list [list $reference $higher] [list $higher $reference] \
            [list $reference $lower] [list $lower $reference]] {
        format %.5f [parasitics::compare {*}$pair]
    }
} -result {0.00980 0.00970 0.00980 0.00990}

test parasitics-compare-past {values 1.02% apart fail above and below, in either order} -body {
    set higher [dict replace $reference ab 1.0102e-13]
    set lower  [dict replace $reference ab 0.9898e-13]
    lmap pair [list [list $reference $higher] [list $higher $reference] \
            [list $reference $lower] [list $lower $reference]] {
        catch {parasitics::compare {*}$pair} message
        set message
    }
} -result [list \
    {parasitics: ab 1.0102e-13 F is +1.02% from the committed 1e-13 F, past 1%} \
    {parasitics: ab 1e-13 F is -1.01% from the committed 1.0102e-13 F, past 1%} \
    {parasitics: ab 9.898e-14 F is -1.02% from the committed 1e-13 F, past 1%} \
    {parasitics: ab 1e-13 F is +1.03% from the committed 9.898e-14 F, past 1%}]

test parasitics-compare-worst {the larger of two differences is returned, whichever key has it} -body {
    set one   [dict replace $reference ab 1.005e-13 e 5.04e-14]
    set other [dict replace $reference ab 1.008e-13 e 5.01e-14]
    list [format %.4f [parasitics::compare $reference $one]] \
        [format %.4f [parasitics::compare $reference $other]]
} -result {0.0080 0.0080}

test parasitics-compare-floor {values both under 1e-18 F match, and one under fails in either order} -body {
    set tiny  [dict replace $reference ae 0 be 9e-19]
    set small [dict replace $reference ae 5e-19 be 0]
    set above [dict replace $reference ae 2e-18 be 0]
    set messages {}
    foreach pair [list [list $small $above] [list $above $small]] {
        catch {parasitics::compare {*}$pair} message
        lappend messages $message
    }
    list [parasitics::compare $tiny $small] {*}$messages
} -result [list 0.0 \
    {parasitics: ae 2e-18 F is +300.00% from the committed 5e-19 F, past 1%} \
    {parasitics: ae 5e-19 F is -75.00% from the committed 2e-18 F, past 1%}]

test parasitics-compare-zero {a value where the committed one is zero fails} -body {
    parasitics::compare [dict replace $reference a 0] $reference
} -returnCodes error -result {parasitics: a 3e-15 F is +inf% from the committed 0 F, past 1%}

test parasitics-compare-key {a regenerated dict without a key fails} -body {
    parasitics::compare $reference [dict remove $reference b]
} -returnCodes error -result {parasitics: regenerated values: no b}

# ---------------------------------------------------------------------------
# Committed file, regenerated
# ---------------------------------------------------------------------------

test parasitics-regenerate {the section's extraction gives the committed values} -body {
    set command "bin/wranel parasitics --extracted build/extracted/section.spice"
    set path [file join $runs section.tcl]
    set values [parasitics::run $extracted $path $command]
    puts [format "parasitics of the section, fF: ab %.3f, ae %.3f, be %.3f, a %.3f, b %.3f, e %.3f" \
        {*}[lmap key $parasitics::keys {expr {1e15 * [dict get $values $key]}}]]
    set worst [parasitics::compare [parasitics::load $committed] $values]
    list [first_line $committed] [first_line $path] [format %.4f $worst]
} -result [list \
    "# section.tcl written by wranel: bin/wranel parasitics --extracted build/extracted/section.spice" \
    "# section.tcl written by wranel: bin/wranel parasitics --extracted build/extracted/section.spice" \
    0.0000]

cleanupTests
