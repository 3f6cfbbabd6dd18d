# ---------------------------------------------------------------------------
# runner.test  The test runner tests/all.tcl on folders of known outcome
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

# Exit status and last line of the runner on one folder of tests/cases/runner
proc runner {name} {
    set folder [file join $::root tests cases runner $name]
    set status [catch {
        exec tclsh [file join $::root tests all.tcl] $folder 2>@1
    } output]
    # exec adds its own line when the runner exits with 1
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $status [lindex [split [string trim $output] \n] end]]
}

test runner-pass {a passing case passes} -body {
    runner pass
} -result {0 {1 passed, 0 failed}}

test runner-fail-unlisted {a failing case that is not listed fails} -body {
    runner fail_unlisted
} -result {1 {0 passed, 1 failed}}

test runner-fail-listed {a failing case listed as a miss is counted, not fatal} -body {
    runner fail_listed
} -result {0 {0 passed, 1 failed}}

test runner-miss-passes {a listed miss that passes fails} -body {
    runner miss_passes
} -result {1 {1 passed, 0 failed}}

test runner-skipped {a skipped case fails} -body {
    runner skipped
} -result {1 {1 passed, 1 failed}}

test runner-file-error {a test file that stops with an error fails} -body {
    runner file_error
} -result {1 {1 passed, 0 failed}}

test runner-empty {a folder with no test file fails} -body {
    runner empty
} -result {1 {0 passed, 0 failed}}

test runner-no-misses {a folder with no misses.txt fails} -body {
    runner no_misses
} -result {1 {1 passed, 0 failed}}

test runner-usage {two folders are refused} -body {
    lindex [runner {pass pass}] 0
} -result 1

cleanupTests
