# Skipped case
package require tcltest 2.5
namespace import ::tcltest::*

test case-skip-1 {test under a constraint that is never set} -constraints notThisMachine -body {
    expr {1 + 1}
} -result 2

cleanupTests
