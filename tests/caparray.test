# Capacitor array plan and drawing

package require tcltest 2.5
namespace import ::tcltest::*

set testsFolder [file dirname [file normalize [info script]]]
set root [file dirname $testsFolder]
source [file join $root layout lib caparray.tcl]
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}

set default {D H L A B A B A B A B B A B A B A B A L H D}

proc near {a b {tolerance 0.005}} {
    expr {abs($a - $b) <= $tolerance}
}

# Error message of a plan, or "accepted"
proc refusal {args} {
    if {[catch {lay::caparray_plan {*}$args} message]} {
        return $message
    }
    return accepted
}

# Unit counts and capacitance against a hand calculation: units x 25 um x
# 25 um x 2 layers x fF/um2
test caparray-1.1 {unit counts of the default pattern} -body {
    set plan [lay::caparray_plan -unit 25 -rows 8 -pattern $default]
    dict get $plan units
} -result {A 64 B 64 H 16 L 16 D 60}

test caparray-1.2 {capacitance of each capacitor at each corner} -body {
    set plan [lay::caparray_plan -unit 25 -rows 8 -pattern $default]
    set expected {
        A {low 142.24 typ 160.0 high 178.48}
        B {low 142.24 typ 160.0 high 178.48}
        H {low 35.56 typ 40.0 high 44.62}
        L {low 35.56 typ 40.0 high 44.62}
    }
    set wrong {}
    dict for {letter corners} $expected {
        dict for {corner value} $corners {
            set got [dict get $plan capacitance $letter $corner]
            if {![near $got $value]} {
                lappend wrong "$letter $corner $got, not $value"
            }
        }
    }
    set wrong
} -result {}

test caparray-1.3 {report prints the same counts and capacitance} -body {
    set plan [lay::caparray_plan -unit 25 -rows 8 -pattern $default]
    set text [lay::caparray_report $plan]
    list [regexp {A\s+CFA_T/CFA_B\s+64\s+142\.24\s+160\.00\s+178\.48} $text] \
         [regexp {L\s+MID/VSS\s+16\s+35\.56\s+40\.00\s+44\.62} $text] \
         [regexp {D\s+VSS\s+60} $text]
} -output {*} -match glob -result {1 1 1}

test caparray-1.4 {size of the default array} -body {
    set plan [lay::caparray_plan -unit 25 -rows 8 -pattern $default]
    list [dict get $plan width] [dict get $plan height]
} -result {667.41 314.25}

test caparray-1.5 {a smaller unit scales the capacitance by its area} -body {
    set plan [lay::caparray_plan -unit 20 -rows 4 -pattern {D A B B A D}]
    list [dict get $plan units A] [dict get $plan capacitance A typ]
} -result {8 12.8}

test caparray-1.6 {mirror patterns are both common-centroid} -body {
    list [refusal -pattern {D A B B A D}] [refusal -pattern {D B A A B D}] \
         [refusal -pattern {D H L A B B A L H D}]
} -result {accepted accepted accepted}

test caparray-1.7 {unit sides at both limits are accepted} -body {
    list [refusal -unit 5 -pattern {D A B B A D}] [refusal -unit 30 -pattern {D A B B A D}]
} -result {accepted accepted}

# Bus order away from the array, and whether an A bus lies next to a B bus
proc busOrder {pattern} {
    set plan [lay::caparray_plan -unit 25 -rows 2 -pattern $pattern]
    set touching 0
    foreach side {below above} {
        foreach first [lrange [dict get $plan $side] 0 end-1] \
                second [lrange [dict get $plan $side] 1 end] {
            if {[string match CF?_* $first] && [string match CF?_* $second]
                    && [string index $first 2] ne [string index $second 2]} {
                set touching 1
            }
        }
    }
    list [dict get $plan below] [dict get $plan above] $touching
}

test caparray-1.8 {the converter pattern puts a quiet bus between the flying capacitors} -body {
    busOrder {D A A A H B B B L L B B B H A A A D}
} -result {{VSS CFA_B VDD CFB_B} {CFA_T MID CFB_T} 0}

test caparray-1.9 {the bus order is the same with either capacitor outside} -body {
    list [busOrder {D B B B L A A A H H A A A L B B B D}] [busOrder {D H L A B B A L H D}]
} -result {{{VSS CFA_B VDD CFB_B} {CFA_T MID CFB_T} 0} {{VSS CFA_B VDD CFB_B} {CFA_T MID CFB_T} 0}}

test caparray-1.10 {without a hold capacitor the flying capacitor buses touch} -body {
    busOrder {D A B B A D}
} -result {{VSS CFA_B CFB_B} {CFA_T CFB_T} 1}

test caparray-2.1 {flying capacitors on one side each are refused} -body {
    list [refusal -pattern {D A A B B D}] [refusal -pattern {D B B A A D}]
} -match glob -result {{*not common-centroid*centroid of A is column 1.5*}\
                       {*not common-centroid*centroid of A is column 3.5*}}

test caparray-2.2 {unequal flying capacitors are refused} -body {
    list [refusal -pattern {D A B A D}] [refusal -pattern {D B A B D}]
} -match glob -result {{*A has 2 columns and B has 1*} {*A has 1 columns and B has 2*}}

test caparray-2.3 {hold capacitors off the centre are refused} -body {
    list [refusal -pattern {D H A B B A L D}] [refusal -pattern {D L A B B A H D}]
} -match glob -result {{*centroid of H is column 1.0*} {*centroid of H is column 6.0*}}

test caparray-2.4 {a hold capacitor without its pair is refused} -body {
    refusal -pattern {D H A B B A D}
} -match glob -result {*H has 1 columns and L has 0*}

test caparray-2.5 {a pattern without dummy columns at both ends is refused} -body {
    list [refusal -pattern {A B B A}] [refusal -pattern {D A B B A}]
} -match glob -result {{*must start and end with a dummy*} {*must start and end with a dummy*}}

test caparray-2.6 {unknown letter, empty pattern and no flying capacitor are refused} -body {
    list [refusal -pattern {D A X B D}] [refusal -pattern {}] [refusal -pattern {D D D}]
} -match glob -result {{*letter X is not one of*} {*at least three columns*} {*no flying capacitor*}}

test caparray-2.7 {unit sides just past the limits are refused} -body {
    list [refusal -unit 30.01 -pattern {D A B B A D}] [refusal -unit 4.99 -pattern {D A B B A D}]
} -match glob -result {{*not a number from 5 to 30*} {*not a number from 5 to 30*}}

test caparray-2.8 {garbled options are refused} -body {
    list [refusal -unit abc -pattern {D A B B A D}] \
         [refusal -rows 0 -pattern {D A B B A D}] \
         [refusal -rows two -pattern {D A B B A D}] \
         [refusal -unit 25.005 -pattern {D A B B A D}] \
         [refusal -colour red] \
         [refusal -unit]
} -match glob -result {{*unit side abc*} {*row count 0*} {*row count two*} {*0.01 um grid*}\
                       {*unknown option -colour*} {*options must come in pairs*}}

# Draw an array in Magic; prints its report, exits, bounding box and
# instance count
proc drawArray {unit rows pattern} {
    set script [makeFile {
        source [file join $::env(LULL_ROOT) layout lib caparray.tcl]
        load caparray_test -force
        edit
        set plan [lay::caparray -unit $::env(LULL_UNIT) -rows $::env(LULL_ROWS) \
                -pattern $::env(LULL_PATTERN)]
        lay::caparray_report $plan
        foreach exit [dict get $plan exits] {
            puts "exit $exit"
        }
        puts "columns [dict get $plan column_x]"
        select top cell
        set scale [cif scale out]
        puts "bbox [lmap value [box values] {expr {$value * $scale}}]"
        puts "uses [llength [cellname list childinst caparray_test]]"
        quit -noprompt
    } draw_array.tcl]
    array set ::env [list LULL_ROOT $::root LULL_UNIT $unit LULL_ROWS $rows \
            LULL_PATTERN $pattern]
    puts "    drawing $pattern, $rows rows of $unit um"
    catch {
        exec magic -dnull -noconsole \
                -rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc] \
                $script < /dev/null 2>@1
    } output
    return $output
}

test caparray-3.1 {drawn array has the planned size and report} -body {
    set output [drawArray 25 2 {D A B B A D}]
    set plan [lay::caparray_plan -unit 25 -rows 2 -pattern {D A B B A D}]
    set bbox {}
    regexp {bbox ([-0-9. ]+)} $output -> bbox
    lassign $bbox x1 y1 x2 y2
    list [expr {$bbox ne "" && [near $x1 0] && [near $y1 0]}] \
         [expr {$bbox ne "" && [near $x2 [dict get $plan width]]}] \
         [expr {$bbox ne "" && [near $y2 [dict get $plan height]]}] \
         [regexp {A\s+CFA_T/CFA_B\s+4\s+8\.89\s+10\.00\s+11\.15} $output]
} -result {1 1 1 1}

test caparray-3.2 {drawn array places a stacked pair in every unit} -body {
    set output [drawArray 25 2 {D A B B A D}]
    regexp {uses (\d+)} $output -> uses
    set uses
} -result 48

# Exit tracks that are not 3 um wide, or that leave the middle of their column
proc exitMisses {output} {
    set columns {}
    regexp {\ncolumns ([-0-9. ]+)} $output -> columns
    set exits [regexp -all -inline {\nexit (below|above) (\S+) ([-0-9.]+) ([-0-9.]+)} $output]
    if {[llength $exits] == 0 || [llength $columns] == 0} {
        return "no exits in the output"
    }
    set misses {}
    foreach {- side net x1 x2} $exits {
        set inside 0
        foreach cx $columns {
            if {$x1 >= $cx - 12.5 && $x2 <= $cx + 12.5} {
                set inside 1
            }
        }
        if {![near [expr {$x2 - $x1}] 3.0] || !$inside} {
            lappend misses "$side $net $x1 $x2"
        }
    }
    return $misses
}

test caparray-3.5 {every column has a narrow exit track above and below, inside the column} -body {
    set output [drawArray 25 2 {D A B B A D}]
    list [regexp -all {\nexit below} $output] [regexp -all {\nexit above} $output] [exitMisses $output]
} -result {4 4 {}}

test caparray-3.6 {an output without exits is reported} -body {
    exitMisses "bbox 0 0 1 1"
} -result {no exits in the output}

test caparray-3.7 {an exit 0.05 um too wide and one out of its column are reported} -body {
    exitMisses "\ncolumns 10 40\nexit below CFA_B 8.5 11.55\nexit above CFA_T 21 24\nexit below VSS 38.5 41.5"
} -result {{below CFA_B 8.5 11.55} {above CFA_T 21 24}}

cleanupTests
