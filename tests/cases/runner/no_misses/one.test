# One case that passes, in a folder with no misses.txt

package require tcltest 2.5
namespace import tcltest::*

test one {passes} -body {expr {1 + 1}} -result 2

cleanupTests
