# Garbled case
package require tcltest 2.5
namespace import ::tcltest::*

test case-garbled-1 {body left open} -body {
    expr {1 + 1}
