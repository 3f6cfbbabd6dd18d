# One case that is skipped

package require tcltest 2.5
namespace import tcltest::*

test one {skipped} -constraints knownBug -body {expr {1 + 1}} -result 2
test two {passes} -body {expr {1 + 1}} -result 2

cleanupTests
