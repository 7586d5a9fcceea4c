# Known miss that passes
package require tcltest 2.5
namespace import ::tcltest::*

test case-fixed-1 {known miss whose cause is gone} -constraints knownMiss -body {
    expr {1 + 1}
} -result 2

cleanupTests
