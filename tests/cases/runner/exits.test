# Exiting case
package require tcltest 2.5
namespace import ::tcltest::*

test case-exit-1 {passing test before the exit} -body {
    expr {1 + 1}
} -result 2

exit 3
