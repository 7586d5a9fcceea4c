# Unit test runner

package require Tcl 8.6
package require tcltest 2.5

# Each test file runs in its own tclsh, so that a crash or an exit inside one
# file is counted as a failure of that file and cannot end the whole run.

proc constraintsOf {arguments} {
    if {[llength $arguments] == 1} {
        set arguments [lindex $arguments 0]
    }
    if {[string match -* [lindex $arguments 0]]} {
        foreach {option value} $arguments {
            if {$option eq "-constraints"} {
                return $value
            }
        }
        return {}
    }
    if {[llength $arguments] == 3} {
        return [lindex $arguments 0]
    }
    return {}
}

proc runChild {testFile resultFile options} {
    set counts [dict create passed 0 failed 0 skipped 0 \
            failures {} misses {} fixed {} error {}]

    # Set up tcltest as a test file expects it
    tcltest::configure -verbose {pass skip body error} {*}$options
    tcltest::testConstraint knownMiss 1

    # Wrap test to sort each result, known misses apart
    rename ::tcltest::test ::tcltest::UnsortedTest
    proc ::tcltest::test {name description args} {
        upvar #0 ::childCounts counts
        set before [array get ::tcltest::numTests]
        catch {
            uplevel 1 [list ::tcltest::UnsortedTest $name $description {*}$args]
        } message options
        array set delta $before
        foreach index {Passed Failed Skipped} {
            set delta($index) [expr {$::tcltest::numTests($index) - $delta($index)}]
        }
        set knownMiss [expr {"knownMiss" in [regexp -all -inline {\w+} \
                [::constraintsOf $args]]}]
        if {$delta(Failed) > 0 && $knownMiss} {
            dict lappend counts misses $name
        } elseif {$delta(Failed) > 0} {
            dict incr counts failed
            dict lappend counts failures $name
        } elseif {$delta(Passed) > 0 && $knownMiss} {
            dict incr counts passed
            dict lappend counts fixed $name
        } elseif {$delta(Passed) > 0} {
            dict incr counts passed
        } elseif {$delta(Skipped) > 0} {
            dict incr counts skipped
        }
        return -options $options $message
    }

    # Record the result even when the file calls exit
    set ::childCounts $counts
    set ::resultFile $resultFile
    rename ::exit ::UnrecordedExit
    proc ::exit {{status 0}} {
        ::writeResult
        ::UnrecordedExit $status
    }

    # Source the file
    if {[catch {uplevel #0 [list source $testFile]} message]} {
        dict set ::childCounts error $message
    }
    writeResult
}

proc writeResult {} {
    set channel [open $::resultFile w]
    puts $channel $::childCounts
    close $channel
}

proc readResult {resultFile} {
    if {![file exists $resultFile]} {
        return -code error "no result was written"
    }
    set channel [open $resultFile r]
    set result [string trim [read $channel]]
    close $channel
    if {[catch {dict size $result}]} {
        return -code error "garbled result: $result"
    }
    foreach key {passed failed skipped failures misses fixed error} {
        if {![dict exists $result $key]} {
            return -code error "garbled result: $result"
        }
    }
    return $result
}

if {[lindex $argv 0] eq "--child"} {
    lassign $argv -> testFile resultFile
    runChild $testFile $resultFile [lrange $argv 3 end]
    exit 0
}

# Read the options, defaulting to the folder of this script
tcltest::configure -testdir [file dirname [file normalize [info script]]]
if {[catch {tcltest::configure {*}$argv} message]} {
    puts stderr "all.tcl: $message"
    exit 1
}
set testDirectory [tcltest::testsDirectory]
set temporaryDirectory [file join \
        [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
        lull-tests-[pid]]
file mkdir $temporaryDirectory

# Collect the test files
set testFiles {}
foreach pattern [tcltest::configure -file] {
    foreach path [glob -nocomplain -types f -directory $testDirectory $pattern] {
        set excluded 0
        foreach skipPattern [tcltest::configure -notfile] {
            if {[string match $skipPattern [file tail $path]]} {
                set excluded 1
            }
        }
        if {!$excluded && $path ni $testFiles} {
            lappend testFiles $path
        }
    }
}
set testFiles [lsort $testFiles]
puts "Running [llength $testFiles] test files from $testDirectory"

# Run each file in a child tclsh
set total [dict create passed 0 failed 0 skipped 0]
set failures {}
set misses {}
set fixed {}
set fileIndex 0
foreach testFile $testFiles {
    set name [file tail $testFile]
    incr fileIndex
    set resultFile [file join $temporaryDirectory result-$fileIndex]
    set childTemporary [file join $temporaryDirectory work-$fileIndex]
    puts "==== $name"
    flush stdout

    set childOptions [concat $argv [list -tmpdir $childTemporary]]
    set exitNote {}
    if {[catch {
        exec [info nameofexecutable] [file normalize [info script]] \
                --child $testFile $resultFile {*}$childOptions \
                >@ stdout 2>@ stderr
    } message]} {
        set exitNote $message
    }

    if {[catch {readResult $resultFile} result]} {
        puts "$name: $result ($exitNote)"
        dict incr total failed
        lappend failures "$name (the file did not finish)"
        continue
    }
    foreach index {passed failed skipped} {
        dict incr total $index [dict get $result $index]
    }
    foreach test [dict get $result failures] {
        lappend failures "$name $test"
    }
    foreach test [dict get $result misses] {
        lappend misses "$name $test"
    }
    foreach test [dict get $result fixed] {
        lappend fixed "$name $test"
    }
    if {[dict get $result error] ne ""} {
        puts "$name: error outside a test: [dict get $result error]"
        dict incr result failed
        dict incr total failed
        lappend failures "$name (error outside a test)"
    } elseif {$exitNote ne ""} {
        puts "$name: the file did not end normally: $exitNote"
        dict incr result failed
        dict incr total failed
        lappend failures "$name (abnormal exit)"
    }
    puts [format "%s: %d passed, %d failed, %d skipped, %d known misses" $name \
            [dict get $result passed] [dict get $result failed] \
            [dict get $result skipped] [llength [dict get $result misses]]]
}
file delete -force $temporaryDirectory

# Report the failures and the listed misses
if {[llength $failures] > 0} {
    puts "Failed:"
    foreach failure $failures {
        puts "    $failure"
    }
}
if {[llength $misses] > 0} {
    puts "Listed misses (known to fail, still reported):"
    foreach miss $misses {
        puts "    $miss"
    }
}
if {[llength $fixed] > 0} {
    puts "Known misses that now pass (remove their knownMiss constraint):"
    foreach test $fixed {
        puts "    $test"
    }
}

set ran [expr {[dict get $total passed] + [dict get $total failed] + [llength $misses]}]
if {$ran == 0} {
    puts "No test ran."
}
puts [format "%d passed, %d failed, %d skipped" [dict get $total passed] \
        [dict get $total failed] [dict get $total skipped]]
exit [expr {[dict get $total failed] > 0 || $ran == 0}]
