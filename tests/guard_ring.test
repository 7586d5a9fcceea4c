# Guard ring rule

package require tcltest 2.5
namespace import ::tcltest::*

set testsFolder [file dirname [file normalize [info script]]]
set root [file dirname $testsFolder]
set checker [file join $root checks guard_ring.py]
set mutator [file join $testsFolder cases guard mutate.py]
set cell lull_caparray
set built [file join $root build gds $cell.gds]
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}

# Python with the klayout module, or else KLayout in batch mode
proc findPython {} {
    set candidates {}
    if {[info exists ::env(PYTHON_EXE)]} {
        lappend candidates $::env(PYTHON_EXE)
    }
    lappend candidates python3
    foreach candidate $candidates {
        if {![catch {exec $candidate -c "import klayout.db" 2>@1}]} {
            return $candidate
        }
    }
    return {}
}
set python [findPython]
set copies {}

# Run a KLayout Python script; returns {exit code, output}
proc runScript {script args} {
    if {$::python ne ""} {
        set command [list $::python $script {*}$args]
    } else {
        set command [list klayout -b -r $script -rd args=[join $args]]
    }
    set code [catch {exec {*}$command 2>@1} output options]
    regsub {\n?child process exited abnormally$} $output {} output
    if {$code} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] eq "CHILDSTATUS"} {
            set code [lindex $status 2]
        } else {
            set code "error: $output"
        }
    }
    return [list $code $output]
}

proc check {gds {name ""}} {
    if {$name eq ""} {
        set name $::cell
    }
    lassign [runScript $::checker $gds $name] code output
    puts "    [lindex [split [string trim $output] \n] end]"
    return [list $code [lindex [split [string trim $output] \n] end]]
}

# Damaged copy of the built layout, or of another copy, in the temporary
# folder
proc damaged {mode {value ""} {source ""}} {
    if {$source eq ""} {
        set source $::built
    }
    set copy [file join [temporaryDirectory] [file rootname [file tail $source]]-$mode$value.gds]
    lappend ::copies $copy
    lassign [runScript $::mutator $mode $source $copy $::cell {*}$value] code output
    if {$code != 0} {
        error "mutate.py $mode failed: $output"
    }
    return $copy
}

# Build the layout when it is missing
if {![file exists $built]} {
    puts "guard_ring.test: building $built"
    catch {
        exec magic -dnull -noconsole \
                -rcfile [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc] \
                [file join $root layout $cell.tcl] < /dev/null
    } message
    if {![file exists $built]} {
        puts "guard_ring.test: layout/$cell.tcl wrote no $built: $message"
    }
}
puts "guard_ring.test: checking copies of $built with [expr {$python eq "" ? "klayout -b" : $python}]"

test guard-1.1 {clean layout passes} -body {
    lassign [check $built] code line
    list $code [string match "PASS guard_ring $cell:*" $line]
} -result {0 1}

test guard-1.2 {a licon gap of 2.89 um, just within 3 um, passes} -body {
    lindex [check [damaged licon_drop 8]] 0
} -result 0

test guard-1.3 {a second closed ring around the first unit passes} -body {
    lindex [check [damaged extra_ring_first]] 0
} -result 0

test guard-1.4 {a second closed ring around the last unit passes} -body {
    lindex [check [damaged extra_ring_last]] 0
} -result 0

test guard-1.5 {a bare ring outside a whole ring passes} -body {
    lindex [check [damaged outer_ring]] 0
} -result 0

test guard-2.1 {layout with the ring removed fails} -body {
    lassign [check [damaged remove_ring]] code line
    list $code [string match "FAIL*guard ring missing*" $line]
} -result {1 1}

test guard-2.2 {layout with a gap in the ring fails} -body {
    lassign [check [damaged gap]] code line
    list $code [string match "FAIL*guard ring open*" $line]
} -result {1 1}

test guard-2.3 {layout with a unit moved outside the ring fails} -body {
    lassign [check [damaged move_device]] code line
    list $code [string match "FAIL*outside the guard ring*" $line]
} -result {1 1}

test guard-2.4 {ring 0.98 um wide in one place fails} -body {
    lassign [check [damaged narrow 0.02]] code line
    list $code [string match "FAIL*narrower than 1 um*" $line]
} -result {1 1}

test guard-2.5 {a licon gap of 3.23 um, just past 3 um, fails} -body {
    lassign [check [damaged licon_drop 9]] code line
    list $code [string match "FAIL*no licon*" $line]
} -result {1 1}

test guard-2.6 {ring without its VSS label fails} -body {
    lassign [check [damaged unlabel]] code line
    list $code [string match "FAIL*no VSS label*" $line]
} -result {1 1}

test guard-2.7 {a unit moved outside the ring into a ring of its own fails} -body {
    set moved [damaged move_device]
    lassign [check [damaged extra_ring_last "" $moved]] code line
    list $code [string match "FAIL*1 device shapes lie outside the guard ring*" $line]
} -result {1 1}

test guard-2.8 {a bare ring outside a narrowed ring fails} -body {
    set narrowed [damaged narrow 0.02]
    lassign [check [damaged outer_ring "" $narrowed]] code line
    list $code [string match "FAIL*li1 does not cover the whole guard ring*" $line]
} -result {1 1}

test guard-3.1 {missing layout file fails} -body {
    lassign [check [file join [temporaryDirectory] nothing.gds]] code line
    list $code [string match "FAIL*does not exist*" $line]
} -result {1 1}

test guard-3.2 {text file in place of a layout fails} -body {
    set garbled [makeFile "this is not a layout" garbled.gds]
    lassign [check $garbled] code line
    list $code [string match "FAIL*cannot be read*" $line]
} -result {1 1}

test guard-3.3 {truncated layout fails} -body {
    set truncated [file join [temporaryDirectory] truncated.gds]
    lappend copies $truncated
    set in [open $built rb]
    set out [open $truncated wb]
    puts -nonewline $out [read $in [expr {[file size $built] / 2}]]
    close $in
    close $out
    lassign [check $truncated] code line
    list $code [string match "FAIL*cannot be read*" $line]
} -result {1 1}

test guard-3.4 {empty layout file fails} -body {
    set empty [makeFile "" empty.gds]
    close [open $empty w]
    lassign [check $empty] code line
    list $code [string match "FAIL*empty*" $line]
} -result {1 1}

test guard-3.5 {missing cell fails} -body {
    lassign [check $built no_such_cell] code line
    list $code [string match "FAIL*no_such_cell is not in*" $line]
} -result {1 1}

test guard-3.6 {no arguments is an error} -body {
    lindex [runScript $checker] 0
} -result 2

file delete {*}$copies
cleanupTests
