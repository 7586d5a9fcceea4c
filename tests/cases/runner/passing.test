# Passing case
package require tcltest 2.5
namespace import ::tcltest::*

test case-pass-1 {sum of two integers} -body {
    expr {1 + 1}
} -result 2

cleanupTests
