# One case listed as a miss that passes

package require tcltest 2.5
namespace import tcltest::*

test one {passes} -body {expr {1 + 1}} -result 2

cleanupTests
