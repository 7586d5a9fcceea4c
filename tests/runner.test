# Test runner self-test

package require tcltest 2.5
namespace import ::tcltest::*

set testsFolder [file dirname [file normalize [info script]]]
set runner [file join $testsFolder all.tcl]
set casesFolder [file join $testsFolder cases runner]
set runCount 0

# Run the runner on a fresh folder holding the named cases
proc runOn {args} {
    set folder [makeDirectory runner-[incr ::runCount]]
    foreach name $args {
        file copy [file join $::casesFolder $name.test] $folder
    }
    set code [catch {
        exec [info nameofexecutable] $::runner -testdir $folder 2>@1
    } output]

    # Drop the note that exec appends on a non-zero exit
    regsub {\n?child process exited abnormally$} $output {} output
    set lastLine [lindex [split [string trim $output] \n] end]
    return [list [expr {$code == 0 ? "exit 0" : "exit non-zero"}] $lastLine $output]
}

test runner-1.1 {one passing case} -body {
    lrange [runOn passing] 0 1
} -result {{exit 0} {1 passed, 0 failed, 0 skipped}}

test runner-1.2 {one passing and one failing case} -body {
    lrange [runOn passing failing] 0 1
} -result {{exit non-zero} {1 passed, 1 failed, 0 skipped}}

test runner-1.3 {failing case is named} -body {
    regexp {Failed:\s+failing\.test case-fail-1} [lindex [runOn passing failing] 2]
} -result 1

test runner-2.1 {known miss runs, is listed and does not fail the run} -body {
    lassign [runOn known_miss] status lastLine output
    list $status $lastLine [regexp {Listed misses[^\n]*\n\s+known_miss\.test case-miss-1} $output]
} -result {{exit 0} {1 passed, 0 failed, 0 skipped} 1}

test runner-2.2 {known miss beside a real failure still fails} -body {
    lrange [runOn known_miss failing] 0 1
} -result {{exit non-zero} {1 passed, 1 failed, 0 skipped}}

test runner-2.3 {known miss that passes is counted and flagged} -body {
    lassign [runOn passing_miss] status lastLine output
    list $status $lastLine [regexp {now pass[^\n]*\n\s+passing_miss\.test case-fixed-1} $output]
} -result {{exit 0} {1 passed, 0 failed, 0 skipped} 1}

test runner-3.1 {skipped case is counted apart} -body {
    lrange [runOn passing skipped] 0 1
} -result {{exit 0} {1 passed, 0 failed, 1 skipped}}

test runner-3.2 {only skipped cases means no test ran} -body {
    lrange [runOn skipped] 0 1
} -result {{exit non-zero} {0 passed, 0 failed, 1 skipped}}

test runner-3.3 {empty folder means no test ran} -body {
    lrange [runOn] 0 1
} -result {{exit non-zero} {0 passed, 0 failed, 0 skipped}}

test runner-4.1 {garbled file fails} -body {
    lrange [runOn passing garbled] 0 1
} -result {{exit non-zero} {1 passed, 1 failed, 0 skipped}}

test runner-4.2 {file that exits non-zero fails} -body {
    lrange [runOn exits] 0 1
} -result {{exit non-zero} {1 passed, 1 failed, 0 skipped}}

test runner-4.3 {missing test folder fails and names it} -body {
    set code [catch {
        exec [info nameofexecutable] $runner \
                -testdir [file join [temporaryDirectory] no-such-folder] 2>@1
    } output]
    list $code [string match {*invalid -testdir value "*no-such-folder": "*no-such-folder" does not exist*} $output]
} -result {1 1}

cleanupTests
