# Failing case
package require tcltest 2.5
namespace import ::tcltest::*

test case-fail-1 {sum compared with a wrong value} -body {
    expr {1 + 1}
} -result 3

cleanupTests
