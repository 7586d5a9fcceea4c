# Known miss case
package require tcltest 2.5
namespace import ::tcltest::*

test case-miss-1 {failure marked as a known miss} -constraints knownMiss -body {
    expr {1 + 1}
} -result 3

test case-miss-2 {passing test beside the miss} -body {
    expr {2 + 2}
} -result 4

cleanupTests
