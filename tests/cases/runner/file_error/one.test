# A test file that stops with an error before its second case

package require tcltest 2.5
namespace import tcltest::*

test one {passes} -body {expr {1 + 1}} -result 2
error "runner case: stopped"
test two {passes} -body {expr {1 + 1}} -result 2

cleanupTests
