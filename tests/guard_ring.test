# Guard ring rule

package require tcltest 2.5
namespace import ::tcltest::*

set testsFolder [file dirname [file normalize [info script]]]
set root [file dirname $testsFolder]
set checker [file join $root checks guard_ring.py]
set mutator [file join $testsFolder cases guard mutate.py]
set cell lull_midrail
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}

# Move the temporary folder out of the repository when tcltest was left to
# use the working folder, because the layout and its damaged copies are large
set scratch ""
set folder [file normalize [temporaryDirectory]]
if {$folder eq $root || [string match $root/* $folder]} {
    set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
            guard_ring-[pid]]
    configure -tmpdir $scratch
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

proc check {gds {name ""} {net ""}} {
    if {$name eq ""} {
        set name $::cell
    }
    set options {}
    if {$net ne ""} {
        set options [list --net $net]
    }
    lassign [runScript $::checker {*}$options $gds $name] code output
    puts "    [lindex [split [string trim $output] \n] end]"
    return [list $code [lindex [split [string trim $output] \n] end]]
}

# Build the layout from a copy of layout/, with the checks of make layout
# The copy makes the tests judge the sources in the tree, never an earlier
# build/gds, and keeps two runs from writing the same files.
proc buildLayout {folder} {
    file copy [file join $::root layout] [file join $folder layout]
    set log [file join $folder layout.log]
    set rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set here [pwd]
    cd $folder
    set status [catch {
        exec timeout 300 magic -dnull -noconsole -rcfile $rcfile \
                [file join layout $::cell.tcl] < /dev/null >& $log
    } message]
    cd $here

    # Magic exits 0 after an error in its script, so read its log too
    set text ""
    if {[file exists $log]} {
        set handle [open $log]
        set text [read $handle]
        close $handle
    }
    set tail [join [lrange [split [string trim $text] \n] end-9 end] \n]
    if {$status} {
        error "magic failed ($message), log ends:\n$tail"
    }
    if {[regexp -line {^Error parsing.*$} $text line]} {
        error "layout/$::cell.tcl stopped: $line"
    }
    foreach output [list gds/$::cell.gds mag/$::cell.mag] {
        set path [file join $folder build $output]
        if {![file exists $path] || [file size $path] == 0} {
            error "layout/$::cell.tcl wrote no build/$output, log ends:\n$tail"
        }
    }
    return [file join $folder build gds $::cell.gds]
}

set buildFolder [file join [temporaryDirectory] layout-build]
file delete -force $buildFolder
file mkdir $buildFolder
puts "guard_ring.test: building layout/$cell.tcl in $buildFolder"
set buildStart [clock milliseconds]
if {[catch {buildLayout $buildFolder} built]} {
    set buildError $built
    set built [file join $buildFolder build gds $cell.gds]
    puts "guard_ring.test: $buildError"
} else {
    set buildError ""
    puts "guard_ring.test: built $built in [expr {([clock milliseconds] - $buildStart) / 1000.0}] s"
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
    mcon_7 mcon_drop:7
    mcon_8 mcon_drop:8
    metal1_abut metal1_gap:0
    metal1_gap metal1_gap:0.005
    relabelled relabel:GND
    bare strip_devices
    capacitors strip_devices:transistors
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

test guard-1.0 {layout builds from the sources in the tree} -body {
    set buildError
} -result {}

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

test guard-1.6 {an mcon gap of 2.71 um, just within 3 um, passes} -body {
    list [report mcon_7] [lindex [check [damaged mcon_7]] 0]
} -result {{mcon gap of 2.71 um} 0}

test guard-1.7 {ring metal1 drawn as two abutting shapes passes} -body {
    list [report metal1_abut] [lindex [check [damaged metal1_abut]] 0]
} -result {{metal1 gap of 0.000 um} 0}

test guard-1.8 {capacitors alone inside the ring pass} -body {
    lassign [check [damaged capacitors]] code line
    list $code [regexp {around ([1-9]\d*) device shapes$} $line]
} -result {0 1}

test guard-1.9 {ring labelled GND passes with --net GND} -body {
    lassign [check [damaged relabelled] $cell GND] code line
    list [report relabelled] $code [string match "PASS guard_ring $cell:*on GND*" $line]
} -result {{1 VSS label renamed GND} 0 1}

# Every nfet of the switch row keeps a closed p+ ring of its own, so these
# two cases fail only because the rule judges the tap that spans the devices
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

test guard-2.10 {an mcon gap of 3.07 um, just past 3 um, fails} -body {
    lassign [check [damaged mcon_8]] code line
    list [report mcon_8] $code [string match "FAIL*no mcon over more than 3.0 um*" $line]
} -result {{mcon gap of 3.07 um} 1 1}

test guard-2.11 {a metal1 gap of 0.005 um across the ring fails} -body {
    lassign [check [damaged metal1_gap]] code line
    list [report metal1_gap] $code \
            [string match "FAIL*metal1 does not cover the whole guard ring*" $line]
} -result {{metal1 gap of 0.005 um} 1 1}

test guard-2.12 {ring labelled GND fails with the default net VSS} -body {
    lassign [check [damaged relabelled]] code line
    list $code [string match "FAIL*no VSS label*" $line]
} -result {1 1}

# The top cell carries a VDD label, but not on the ring
test guard-2.13 {--net VDD on the clean layout fails} -body {
    lassign [check $built $cell VDD] code line
    list $code [string match "FAIL*no VDD label*" $line]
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
    lassign [runScript $checker] code output
    list $code [string match "usage: guard_ring.py*" $output]
} -result {2 1}

test guard-3.7 {layout without diffusion, poly or capm fails} -body {
    lassign [check [damaged bare]] code line
    list [report bare] $code [string match "FAIL*has no diffusion, poly or capm to guard*" $line]
} -result {{0 device shapes left} 1 1}

test guard-3.8 {--net without a net name is an error} -body {
    lassign [runScript $checker --net $built $cell] code output
    list $code [string match "usage: guard_ring.py*" $output]
} -result {2 1}

test guard-3.9 {--net with a net name and nothing else is an error} -body {
    lassign [runScript $checker --net VSS] code output
    list $code [string match "usage: guard_ring.py*" $output]
} -result {2 1}

# Remove the copies, which are as large as the layout
dict for {name steps} $cases {
    file delete [file join [temporaryDirectory] $name.gds]
}
file delete [file join [temporaryDirectory] truncated.gds]
file delete -force $buildFolder
cleanupTests
if {$scratch ne ""} {
    file delete -force $scratch
}
