# One case that fails and is listed as a miss

package require tcltest 2.5
namespace import tcltest::*

test one {fails} -body {expr {1 + 1}} -result 3

cleanupTests
