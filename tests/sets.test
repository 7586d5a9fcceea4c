# Disjoint sets of the layout library

package require tcltest 2.5
namespace import ::tcltest::*

set testsFolder [file dirname [file normalize [info script]]]
source [file join [file dirname $testsFolder] layout lib sets.tcl]

# Column of an inverter: drains, gates and sources of its two devices
set column {XP.d XP.g XP.s XN.d XN.g XN.s}

test sets-1.1 {every member starts in a set of its own} -body {
    set sets [lay::sets_create $column]
    list [lmap id $column {lay::sets_find $sets $id}] [dict size [lay::sets_groups $sets]]
} -result {{XP.d XP.g XP.s XN.d XN.g XN.s} 6}

test sets-1.2 {joining in either order puts both members in one set} -body {
    set forward [lay::sets_join [lay::sets_create $column] XP.g XN.g]
    set backward [lay::sets_join [lay::sets_create $column] XN.g XP.g]
    list [expr {[lay::sets_find $forward XP.g] eq [lay::sets_find $forward XN.g]}] \
         [expr {[lay::sets_find $backward XP.g] eq [lay::sets_find $backward XN.g]}] \
         [lay::sets_members $forward XN.g] [lay::sets_members $backward XN.g]
} -result {1 1 {XP.g XN.g} {XP.g XN.g}}

test sets-1.3 {joins chain through a shared member} -body {
    set sets [lay::sets_create $column]
    set sets [lay::sets_join $sets XP.d XN.d]
    set sets [lay::sets_join $sets XN.s XN.d]
    list [lay::sets_members $sets XP.d] [llength [lay::sets_members $sets XP.g]]
} -result {{XP.d XN.d XN.s} 1}

test sets-1.4 {joining two members of one set changes nothing} -body {
    set sets [lay::sets_join [lay::sets_create $column] XP.g XN.g]
    expr {[lay::sets_join $sets XN.g XP.g] eq $sets}
} -result 1

test sets-1.5 {groups list every set once, in order of their first member} -body {
    set sets [lay::sets_create $column]
    set sets [lay::sets_join $sets XN.d XP.d]
    set sets [lay::sets_join $sets XP.g XN.g]
    dict values [lay::sets_groups $sets]
} -result {{XP.d XN.d} {XP.g XN.g} XP.s XN.s}

test sets-1.6 {no members give no sets} -body {
    lay::sets_groups [lay::sets_create {}]
} -result {}

test sets-2.1 {a member listed twice is refused} -body {
    lay::sets_create {XP.d XP.g XP.d}
} -returnCodes error -result {lay::sets_create: XP.d is listed twice}

test sets-2.2 {finding a member that is in no set is refused} -body {
    lay::sets_find [lay::sets_create $column] XQ.d
} -returnCodes error -result {lay::sets_find: XQ.d is in no set}

test sets-2.3 {joining a member that is in no set is refused, either side} -body {
    set sets [lay::sets_create $column]
    list [catch {lay::sets_join $sets XQ.d XP.d} first] $first \
         [catch {lay::sets_join $sets XP.d XQ.d} second] $second
} -result {1 {lay::sets_find: XQ.d is in no set} 1 {lay::sets_find: XQ.d is in no set}}

test sets-2.4 {garbled parents are refused: a loop, a parent outside, an odd list} -body {
    list [catch {lay::sets_find {a b b a} a} loop] $loop \
         [catch {lay::sets_members {a c b b} b} outside] $outside \
         [catch {lay::sets_groups {a a b}} odd]
} -result {1 {lay::sets_find: the parents of a form a loop} 1 {lay::sets_find: the parent c is in no set} 1}

cleanupTests
