# Guard ring rule

package require tcltest 2.5
namespace import ::tcltest::*

set testsFolder [file dirname [file normalize [info script]]]
set root [file dirname $testsFolder]
set checker [file join $root checks guard_ring.py]
set mutator [file join $testsFolder cases guard mutate.py]
set cell lull_midrail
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

# Build the layout when it is missing, as make layout does
if {![file exists $built]} {
    puts "guard_ring.test: building $built"
    file mkdir [file join $root build log]
    set log [file join $root build log $cell.layout.log]
    set here [pwd]
    cd $root
    catch {
        exec magic -dnull -noconsole \
                -rcfile [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc] \
                [file join layout $cell.tcl] < /dev/null >& $log
    } message
    cd $here
    if {![file exists $built]} {
        puts "guard_ring.test: layout/$cell.tcl wrote no $built (log in $log): $message"
    }
}

# Damaged copies as {name steps}, steps being the mutate.py modes applied in turn
set cases {
    licon_8 licon_drop:8
    licon_9 licon_drop:9
    ring_first extra_ring:first
    ring_last extra_ring:last
    outer outer_ring
    removed remove_ring
    gap gap
    moved move_device
    narrow narrow:0.02
    unlabelled unlabel
    moved_right move_ringed
    moved_left move_ringed:left
    narrow_outer narrow:0.02,outer_ring
}

# Make every copy from one read of the layout
set reports [dict create]
if {[file exists $built]} {
    puts "guard_ring.test: making [dict size $cases] damaged copies of $built"
    set words {}
    dict for {name steps} $cases {
        lappend words $name=$steps
    }
    lassign [runScript $mutator $built $cell [temporaryDirectory] {*}$words] code output
    foreach line [split $output \n] {
        puts "    $line"
        if {[regexp {^(\w+): (.*)$} $line -> name text] && [dict exists $cases $name]} {
            dict set reports $name $text
        }
    }
    if {$code != 0} {
        puts "guard_ring.test: mutate.py ended with $code"
    }
}
puts "guard_ring.test: checking copies of $built with [expr {$python eq "" ? "klayout -b" : $python}]"

proc report {name} {
    if {![dict exists $::reports $name]} {
        return "mutate.py gave no report"
    }
    return [dict get $::reports $name]
}

proc damaged {name} {
    set copy [file join [temporaryDirectory] $name.gds]
    if {![file exists $copy]} {
        error "no damaged copy $name: [report $name]"
    }
    return $copy
}

# Count of the device shapes that a case moved out of the ring
proc movedShapes {name} {
    if {![regexp {^(\d+) device shapes} [report $name] -> count]} {
        error "no moved device shapes in the report of $name: [report $name]"
    }
    return $count
}

test guard-1.1 {clean layout passes} -body {
    lassign [check $built] code line
    list $code [string match "PASS guard_ring $cell:*" $line]
} -result {0 1}

test guard-1.2 {a licon gap of 2.89 um, just within 3 um, passes} -body {
    list [report licon_8] [lindex [check [damaged licon_8]] 0]
} -result {{licon gap of 2.89 um} 0}

test guard-1.3 {a second closed ring around the first capacitor unit passes} -body {
    lindex [check [damaged ring_first]] 0
} -result 0

test guard-1.4 {a second closed ring around the last capacitor unit passes} -body {
    lindex [check [damaged ring_last]] 0
} -result 0

test guard-1.5 {a bare ring outside a whole ring passes} -body {
    lindex [check [damaged outer]] 0
} -result 0

# Every nfet of the switch row keeps a closed p+ ring of its own, so on
# lull_midrail the rule reports these two faults as devices lying outside
# one of those rings instead of a missing or open guard ring
test guard-2.1 {layout with the ring removed fails} -body {
    lassign [check [damaged removed]] code line
    list $code [string match "FAIL*guard ring missing*" $line]
} -result {1 1}

test guard-2.2 {layout with a gap in the ring fails} -body {
    lassign [check [damaged gap]] code line
    list $code [string match "FAIL*guard ring open*" $line]
} -result {1 1}

test guard-2.3 {layout with a transistor moved outside the ring fails} -body {
    set count [movedShapes moved]
    lassign [check [damaged moved]] code line
    list $code [string match "FAIL*: $count device shapes lie outside the guard ring*" $line]
} -result {1 1}

test guard-2.4 {ring 0.98 um wide in one place fails} -body {
    lassign [check [damaged narrow]] code line
    list [report narrow] $code [string match "FAIL*narrower than 1 um*" $line]
} -result {{bottom side 0.98 um wide over 5 um} 1 1}

test guard-2.5 {a licon gap of 3.23 um, just past 3 um, fails} -body {
    lassign [check [damaged licon_9]] code line
    list [report licon_9] $code [string match "FAIL*no licon*" $line]
} -result {{licon gap of 3.23 um} 1 1}

test guard-2.6 {ring without its VSS label fails} -body {
    lassign [check [damaged unlabelled]] code line
    list $code [string match "FAIL*no VSS label*" $line]
} -result {1 1}

test guard-2.7 {a transistor moved right of the ring in a ring of its own fails} -body {
    set count [movedShapes moved_right]
    lassign [check [damaged moved_right]] code line
    list $code [string match "FAIL*: $count device shapes lie outside the guard ring*" $line]
} -result {1 1}

test guard-2.8 {a transistor moved left of the ring in a ring of its own fails} -body {
    set count [movedShapes moved_left]
    lassign [check [damaged moved_left]] code line
    list $code [string match "FAIL*: $count device shapes lie outside the guard ring*" $line]
} -result {1 1}

test guard-2.9 {a bare ring outside a narrowed ring fails} -body {
    lassign [check [damaged narrow_outer]] code line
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

# Remove the copies, which are as large as the layout
dict for {name steps} $cases {
    file delete [file join [temporaryDirectory] $name.gds]
}
file delete [file join [temporaryDirectory] truncated.gds]
cleanupTests
