# ---------------------------------------------------------------------------
# all.tcl  Runs every tcltest file and counts the results
# ---------------------------------------------------------------------------

# tclsh tests/all.tcl ?FOLDER?
# FOLDER holds the *.test files and misses.txt, tests/ when not given; the
# tests of this runner give it folders of their own.

package require tcltest 2.5

set root [file dirname [file dirname [file normalize [info script]]]]
set out  [file join $root build tests]
if {$argc == 0} {
    set here [file join $root tests]
} elseif {$argc == 1} {
    set here [file normalize [lindex $argv 0]]
    set out  [file join $out runs [file tail $here]]
} else {
    puts "usage: tclsh tests/all.tcl ?FOLDER?"
    exit 1
}
file mkdir $out
set report [file join $out tcltest.out]
file delete $report

tcltest::configure -testdir $here -file *.test -singleproc 1 \
    -tmpdir [file join $out tmp] -outfile $report -verbose {body pass error}
file mkdir [file join $out tmp]

tcltest::runAllTests

# The last lines of the report are still in tcltest's buffer
flush [tcltest::outputChannel]
set channel [open $report]
set text [read $channel]
close $channel
puts -nonewline $text

# Counts of the last summary line, names of failed and passed cases
set totals {}
foreach {- total passes skips fails} [regexp -all -inline \
        {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $text] {
    set totals [dict create Total $total Passed $passes Skipped $skips Failed $fails]
}
if {$totals eq ""} {
    puts "the test report has no summary line"
    set totals {Total 0 Passed 0 Skipped 0 Failed 0}
}
set failed {}
foreach {- name} [regexp -all -inline -line {^==== (\S+) .*FAILED$} $text] {
    lappend failed $name
}
set failed [lsort -unique $failed]
set passed {}
foreach {- name} [regexp -all -inline -line {^\+\+\+\+ (\S+) PASSED$} $text] {
    lappend passed $name
}

# A skipped case counts as failed, and only a listed miss may fail
set bad 0
set misses {}
set listing [file join $here misses.txt]
if {[catch {open $listing} channel]} {
    puts "the list of misses can't be read: $listing"
    incr bad
} else {
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line ne "" && ![string match #* $line]} {
            lappend misses [lindex $line 0]
        }
    }
    close $channel
}
set failures [expr {[dict get $totals Failed] + [dict get $totals Skipped]}]
foreach name $failed {
    if {$name ni $misses} {
        puts "unlisted failure: $name"
        incr bad
    }
}
foreach name $misses {
    if {$name in $passed} {
        puts "listed miss now passes, take it off tests/misses.txt: $name"
        incr bad
    }
}
if {[dict get $totals Skipped] > 0} {
    puts "skipped: [dict get $totals Skipped]"
    incr bad
}
if {[string match "*Test files exiting with errors*" $text]
        || [string match "*Test file error:*" $text]} {
    puts "a test file stopped with an error"
    incr bad
}
if {[dict get $totals Total] == 0 || [llength $failed] != [dict get $totals Failed]} {
    puts "the test report could not be read"
    incr bad
}
puts "[dict get $totals Passed] passed, $failures failed"
exit [expr {$bad > 0}]
