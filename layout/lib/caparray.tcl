# Stacked MIM capacitor array

if {[info commands ::lay::rect] eq ""} {
    source [file join [file dirname [info script]] route.tcl]
}
if {[info commands ::lay::cut_around] eq ""} {
    source [file join [file dirname [info script]] tracks.tcl]
}

namespace eval lay {
    # Capacitance of one MIM layer at each corner (fF/um2)
    variable mim_density [dict create typ 2.00 low 1.778 high 2.231]

    # Nets of each column letter: the metal4 plate, then metal3 and metal5
    variable cap_nets [dict create \
        A {CFA_T CFA_B} \
        B {CFB_T CFB_B} \
        H {MID VDD} \
        L {MID VSS} \
        D {VSS VSS}]

    # Plates of one unit around its capm plate of side s = 2h. Each layer has
    # its left and right edge, measured from the left (-1) or right (+1) edge
    # of capm, and its overhang beyond the top and bottom edges of capm. The
    # numbers follow the kit's generator: the metal3 plate and the via3 strip
    # of cap_mim_m3_1 on the right, the metal4 plate and the via4 strip of
    # cap_mim_m3_2 on the left. The second cell is mirrored and moved left by
    # cap2_shift, which keeps the metal4 strip of the first 1.34 um from
    # cap2m (cap2m.11).
    variable cap2_shift 0.2
    variable unit_edges [dict create \
        m3      {-1 -0.2  1 1.66  0.2} \
        m4      {-1 -3.29 1 0.2   0.4} \
        m4strip {1 1.16   1 1.64  0.14} \
        m5      {-1 -0.12 1 -0.28 -0.08} \
        m5strip {-1 -3.4 -1 -1.8  0.405}]

    # Column pitch beyond the unit side, set by the metal4 strip of one
    # column and the metal4 plate of the next at the wide-metal spacing
    variable column_extra 5.35

    # Capm gap between rows of a column (capm.2a is 0.84 um)
    variable row_gap 0.85

    # Capm gap between the active rows and the dummy rows, which holds the
    # exits of every column
    variable end_gap 4.25

    # Capm edge of the dummy rows to the first bus, and bus to bus
    variable bus_clearance 1.4
    variable bus_gap 1.0

    # Metal2 exit track from a column to its bus. It is kept narrow because
    # it passes under the grounded dummy row and the buses of other nets.
    variable exit_width 3.0

    # Letters in bus order away from the array. The hold capacitor's quiet
    # nets come between the two flying capacitors, because the A and B
    # nets swing against each other by the full supply every period.
    variable bus_letters {A H L B}
}

# Check the options of an array and work out its counts, capacitance and size
proc lay::caparray_plan {args} {
    variable mim_density
    variable column_extra
    variable row_gap
    variable end_gap
    variable bus_clearance
    variable bus_gap
    variable unit_edges
    variable bus_letters

    set options [dict create -unit 25 -rows 8 -pattern {} -bus 6.0 -origin {0 0}]
    if {[llength $args] % 2} {
        error "caparray: options must come in pairs, got {$args}"
    }
    foreach {key value} $args {
        if {![dict exists $options $key]} {
            error "caparray: unknown option $key (known: [dict keys $options])"
        }
        dict set options $key $value
    }
    set unit [dict get $options -unit]
    set rows [dict get $options -rows]
    set pattern [dict get $options -pattern]
    set bus [dict get $options -bus]
    set origin [dict get $options -origin]

    # Unit side, rows, bus width and origin
    if {![string is double -strict $unit] || $unit < 5.0 || $unit > 30.0} {
        error "caparray: unit side $unit is not a number from 5 to 30 um"
    }
    if {abs($unit * 100 - round($unit * 100)) > 1e-6} {
        error "caparray: unit side $unit is not on the 0.01 um grid"
    }
    if {![string is integer -strict $rows] || $rows < 1} {
        error "caparray: row count $rows is not a positive integer"
    }
    if {![string is double -strict $bus] || $bus < 1.0} {
        error "caparray: bus width $bus is not a number of at least 1 um"
    }
    if {[llength $origin] != 2 || ![string is double -strict [lindex $origin 0]]
            || ![string is double -strict [lindex $origin 1]]} {
        error "caparray: origin {$origin} is not a point {x y}"
    }

    # Column pattern
    set columns [llength $pattern]
    if {$columns < 3} {
        error "caparray: pattern {$pattern} needs at least three columns"
    }
    foreach letter $pattern {
        if {$letter ni {A B H L D}} {
            error "caparray: pattern letter $letter is not one of A B H L D"
        }
    }
    if {[lindex $pattern 0] ne "D" || [lindex $pattern end] ne "D"} {
        error "caparray: pattern {$pattern} must start and end with a dummy column D"
    }

    # Columns of each letter and the sum of their indices
    set count [dict create A 0 B 0 H 0 L 0 D 0]
    set moment [dict create A 0 B 0 H 0 L 0 D 0]
    set index 0
    foreach letter $pattern {
        dict incr count $letter
        dict incr moment $letter $index
        incr index
    }

    # Common centroid: equal pairs, every centroid on the middle column
    if {[dict get $count A] == 0} {
        error "caparray: pattern {$pattern} has no flying capacitor column"
    }
    foreach {first second} {A B H L} {
        if {[dict get $count $first] != [dict get $count $second]} {
            error "caparray: pattern {$pattern} is not common-centroid:\
                    $first has [dict get $count $first] columns and\
                    $second has [dict get $count $second]"
        }
    }
    foreach letter {A B H L} {
        set number [dict get $count $letter]
        if {$number == 0} continue
        if {2 * [dict get $moment $letter] != $number * ($columns - 1)} {
            set centroid [expr {double([dict get $moment $letter]) / $number}]
            error "caparray: pattern {$pattern} is not common-centroid:\
                    the centroid of $letter is column $centroid,\
                    not [expr {($columns - 1) / 2.0}]"
        }
    }

    # Units, with a dummy row at each end
    set units [dict create]
    foreach letter {A B H L} {
        dict set units $letter [expr {[dict get $count $letter] * $rows}]
    }
    dict set units D [expr {$columns * ($rows + 2) - $rows * ($columns - [dict get $count D])}]

    # Capacitance of both layers at each corner (pF)
    set capacitance [dict create]
    foreach letter {A B H L} {
        foreach corner {low typ high} {
            dict set capacitance $letter $corner [expr {[dict get $units $letter] \
                    * $unit * $unit * 2 * [dict get $mim_density $corner] / 1000.0}]
        }
    }

    # Buses below (metal3 and metal5 plates) and above (metal4 plates)
    set below {VSS}
    set above {}
    foreach letter $bus_letters {
        if {[dict get $count $letter] == 0} continue
        lassign [caparray_nets $letter] top bottom
        if {$bottom ni $below} {lappend below $bottom}
        if {$top ni $above} {lappend above $top}
    }

    # Size
    set pitch_x [snap [expr {$unit + $column_extra}]]
    set pitch_y [snap [expr {$unit + $row_gap}]]
    set left [expr {-[lindex [dict get $unit_edges m5strip] 1]}]
    set right [lindex [dict get $unit_edges m3] 3]
    set width [snap [expr {($columns - 1) * $pitch_x + $unit + $left + $right}]]
    set core [expr {$rows * $unit + ($rows - 1) * $row_gap + 2 * ($end_gap + $unit)}]
    set buses [expr {([llength $below] + [llength $above]) * ($bus + $bus_gap) - 2 * $bus_gap}]
    set height [snap [expr {$core + 2 * $bus_clearance + $buses}]]

    return [dict create unit $unit rows $rows pattern $pattern bus $bus \
            origin $origin columns $columns count $count units $units \
            capacitance $capacitance below $below above $above \
            pitch_x $pitch_x pitch_y $pitch_y left $left \
            width $width height $height area [expr {$width * $height}]]
}

proc lay::caparray_nets {letter} {
    variable cap_nets
    return [dict get $cap_nets $letter]
}

# Table of an array's plan; printed and returned
proc lay::caparray_report {plan} {
    set lines {}
    lappend lines [format "capacitor array: %d columns x %d rows of %.2f um units,\
            %.2f x %.2f um, %.0f um2" [dict get $plan columns] \
            [expr {[dict get $plan rows] + 2}] [dict get $plan unit] \
            [dict get $plan width] [dict get $plan height] [dict get $plan area]]
    lappend lines [format "%-4s %-12s %6s %9s %9s %9s" cap nets units "low pF" "typ pF" "high pF"]
    foreach letter {A B H L} {
        if {[dict get $plan units $letter] == 0} continue
        lappend lines [format "%-4s %-12s %6d %9.2f %9.2f %9.2f" $letter \
                [join [caparray_nets $letter] /] [dict get $plan units $letter] \
                [dict get $plan capacitance $letter low] \
                [dict get $plan capacitance $letter typ] \
                [dict get $plan capacitance $letter high]]
    }
    lappend lines [format "%-4s %-12s %6d" D VSS [dict get $plan units D]]
    set text [join $lines \n]
    puts $text
    return $text
}

# Unit cells from the kit's generator, each with the offset from its origin
# to the centre of its capacitor plate
proc lay::caparray_cells {unit} {
    set cells {}
    foreach device {sky130_fd_pr__cap_mim_m3_1 sky130_fd_pr__cap_mim_m3_2} {
        set name [magic::gencell_makecell sky130::$device w $unit l $unit]
        set bbox [cellname list property $name FIXED_BBOX]
        if {[llength $bbox] != 4} {
            error "caparray: the generator gave $name no FIXED_BBOX"
        }
        lassign $bbox x1 y1 x2 y2
        set scale [cif scale out]
        lappend cells $name [expr {($x1 + $x2) / 2.0 * $scale}] \
                [expr {($y1 + $y2) / 2.0 * $scale}]
    }
    return $cells
}

# Place a cell with its origin at (x,y) um
proc lay::place_cell {name orient x y} {
    set scale [cif scale out]
    set position [list child 0 0 parent [expr {round($x / $scale)}] [expr {round($y / $scale)}]]
    box values 0 0 0 0
    if {$orient eq "0"} {
        getcell $name {*}$position
    } else {
        getcell $name $orient {*}$position
    }
}

# One layer of the units of a column, from the capm edge y1 up to the capm
# edge y2, with the layer's overhang at both ends
proc lay::column_rect {layer cx y1 y2 {overhang ""}} {
    variable unit_edges
    upvar 1 half half
    lassign [dict get $unit_edges $layer] side1 offset1 side2 offset2 over
    if {$overhang ne ""} {
        set over $overhang
    }
    return [list [expr {$cx + $side1 * $half + $offset1}] [expr {$y1 - $over}] \
                 [expr {$cx + $side2 * $half + $offset2}] [expr {$y2 + $over}]]
}

# Same, from the left edge of one column to the right edge of another
proc lay::row_rect {layer cx_first cx_last y1 y2} {
    upvar 1 half half
    lassign [column_rect $layer $cx_first $y1 $y2] x1 ry1
    lassign [column_rect $layer $cx_last $y1 $y2] - - x2 ry2
    return [list $x1 $ry1 $x2 $ry2]
}

# Metal5 sheet of dummy units, over their plates and their via4 strips
proc lay::dummy_m5 {cx_first cx_last y1 y2} {
    upvar 1 half half
    lassign [column_rect m5strip $cx_first $y1 $y2] x1
    lassign [column_rect m5 $cx_last $y1 $y2] - ry1 x2 ry2
    return [list $x1 $ry1 $x2 $ry2]
}

# Draw an array into the edit cell; returns its plan with the placement
proc lay::caparray {args} {
    variable cap2_shift
    variable end_gap
    variable bus_clearance
    variable bus_gap
    variable exit_width

    set plan [caparray_plan {*}$args]
    set unit [dict get $plan unit]
    set rows [dict get $plan rows]
    set pattern [dict get $plan pattern]
    set bus [dict get $plan bus]
    lassign [dict get $plan origin] x0 y0
    set half [expr {$unit / 2.0}]

    # Column centres
    set column_x {}
    for {set index 0} {$index < [llength $pattern]} {incr index} {
        lappend column_x [snap [expr {$x0 + [dict get $plan left] + $half \
                + $index * [dict get $plan pitch_x]}]]
    }
    set first_x [lindex $column_x 0]
    set last_x [lindex $column_x end]
    set x_right [expr {$x0 + [dict get $plan width]}]

    # Row centres from the bottom dummy row up
    set below_height [expr {[llength [dict get $plan below]] * ($bus + $bus_gap) - $bus_gap}]
    set row_y [list [snap [expr {$y0 + $below_height + $bus_clearance + $half}]]]
    lappend row_y [snap [expr {[lindex $row_y 0] + $unit + $end_gap}]]
    for {set row 2} {$row <= $rows} {incr row} {
        lappend row_y [snap [expr {[lindex $row_y end] + [dict get $plan pitch_y]}]]
    }
    lappend row_y [snap [expr {[lindex $row_y end] + $unit + $end_gap}]]
    set active_bottom [expr {[lindex $row_y 1] - $half}]
    set active_top [expr {[lindex $row_y $rows] + $half}]
    set dummy_bottom [expr {[lindex $row_y 0] - $half}]
    set dummy_top [expr {[lindex $row_y end] + $half}]

    # Stacked units
    lassign [caparray_cells $unit] cell1 off1x off1y cell2 off2x off2y
    foreach cx $column_x {
        foreach cy $row_y {
            place_cell $cell1 0 [expr {$cx - $off1x}] [expr {$cy - $off1y}]
            place_cell $cell2 h [expr {$cx - $cap2_shift + $off2x}] [expr {$cy - $off2y}]
        }
    }

    # Plates of each active column joined from end to end
    set bottom_exits {}
    set top_exits {}
    foreach letter $pattern cx $column_x {
        if {$letter eq "D"} continue
        lassign [caparray_nets $letter] top_net bottom_net
        foreach layer {m3 m4 m4strip m5 m5strip} {
            rect [string range $layer 0 1] [column_rect $layer $cx $active_bottom $active_top]
        }

        # Bottom exit: metal5 to the metal4 strip by via4 on a pad, metal3 to
        # a metal2 track by via2; the pad keeps 1.36 um from cap2m
        set pad_y1 [expr {$active_bottom - 2.56}]
        set pad_y2 [expr {$active_bottom - 1.36}]
        rect m4 [column_rect m4strip $cx $pad_y2 $active_bottom 0]
        rect m4 [list [expr {$cx - $half + 0.5}] $pad_y1 [expr {$cx + $half + 1.64}] $pad_y2]
        rect via4 [list [expr {$cx - $half + 0.5}] [expr {$pad_y1 + 0.01}] \
                [expr {$cx + $half - 0.4}] [expr {$pad_y2 - 0.01}]]
        rect m5 [column_rect m5 $cx $pad_y1 $active_bottom 0.12]
        rect m3 [column_rect m3 $cx $pad_y1 $active_bottom 0]
        contact m2 m3 [list [expr {$cx - $half + 0.5}] $pad_y1 [expr {$cx + $half - 0.5}] $pad_y2]
        set tx1 [snap [expr {$cx - $exit_width / 2.0}]]
        lappend bottom_exits $bottom_net $tx1 [snap [expr {$tx1 + $exit_width}]] $pad_y2

        # Top exit: metal4 to a metal3 island by via3, then to a metal2 track
        # by via2; the island keeps 1.36 um from capm
        set island_y1 [expr {$active_top + 1.36}]
        set island_y2 [expr {$active_top + 1.96}]
        rect m4 [column_rect m4 $cx $active_top $island_y2 0]
        contact m3 m4 [list [expr {$cx - $half + 0.5}] $island_y1 [expr {$cx - 0.25}] $island_y2]
        set pad [list [expr {$cx + 0.25}] $island_y1 [expr {$cx + $half - 0.5}] $island_y2]
        contact m2 m3 $pad
        rect m3 [list [expr {$cx - $half + 0.5}] $island_y1 [expr {$cx + $half - 0.5}] $island_y2]
        set tx1 [snap [expr {([lindex $pad 0] + [lindex $pad 2] - $exit_width) / 2.0}]]
        lappend top_exits $top_net $tx1 [snap [expr {$tx1 + $exit_width}]] $island_y1
    }

    # Dummy rows on one sheet per metal
    foreach {y1 y2} [list $dummy_bottom [expr {$dummy_bottom + $unit}] \
            [expr {$dummy_top - $unit}] $dummy_top] {
        rect m3 [row_rect m3 $first_x $last_x $y1 $y2]
        rect m4 [row_rect m4 $first_x $last_x $y1 $y2]
        rect m5 [dummy_m5 $first_x $last_x $y1 $y2]
    }

    # Dummy columns from end to end. Their metal4 strips stay apart from the
    # plates, because metal4 that touches cap2m must keep 1.2 um from the next
    # column's plate (cap2m.2b).
    foreach letter $pattern cx $column_x {
        if {$letter ne "D"} continue
        foreach layer {m3 m4 m5strip} {
            rect [string range $layer 0 1] [column_rect $layer $cx $dummy_bottom $dummy_top]
        }
        rect m5 [dummy_m5 $cx $cx $dummy_bottom $dummy_top]
    }

    # Buses below, the first joined to the bottom dummy row
    set ports {}
    set y [expr {$dummy_bottom - $bus_clearance}]
    rect m3 [row_rect m3 $first_x $last_x $y $dummy_bottom]
    foreach net [dict get $plan below] {
        set bus_rect [list $x0 [expr {$y - $bus}] $x_right $y]
        draw_bus $bus_rect $net $bottom_exits
        lappend ports $net $bus_rect
        set y [expr {$y - $bus - $bus_gap}]
    }

    # Buses above
    set y [expr {$dummy_top + $bus_clearance}]
    foreach net [dict get $plan above] {
        set bus_rect [list $x0 $y $x_right [expr {$y + $bus}]]
        draw_bus $bus_rect $net $top_exits
        lappend ports $net $bus_rect
        set y [expr {$y + $bus + $bus_gap}]
    }

    # Port labels at the left end of the buses
    foreach {net bus_rect} $ports {
        lassign $bus_rect x1 y1 x2 y2
        pin $net m3 [list $x1 $y1 [expr {$x1 + $bus}] $y2]
    }

    # Metal3 of the left dummy column, for a tie to the guard ring
    set tie [list $x0 $active_bottom [lindex [column_rect m3 $first_x 0 0] 0] $active_top]

    # Exit tracks, for wires that must pass between them
    set exits {}
    foreach {net tx1 tx2 -} $bottom_exits {
        lappend exits [list below $net $tx1 $tx2]
    }
    foreach {net tx1 tx2 -} $top_exits {
        lappend exits [list above $net $tx1 $tx2]
    }

    dict set plan column_x $column_x
    dict set plan exits $exits
    dict set plan row_y $row_y
    dict set plan bbox [list $x0 $y0 $x_right [expr {$y0 + [dict get $plan height]}]]
    dict set plan ports $ports
    dict set plan vss_tie $tie
    dict set plan cells [list $cell1 $cell2]
    return $plan
}

# Bus on metal3 and metal4, with via2 onto the metal2 tracks of its own net
# and via3 between the tracks
proc lay::draw_bus {bus_rect net exits} {
    lassign $bus_rect bx1 by1 bx2 by2
    rect m3 $bus_rect
    rect m4 $bus_rect
    set tracks {}
    foreach {exit_net tx1 tx2 ty} $exits {
        if {$exit_net eq $net} {
            rect m2 [list $tx1 [expr {min($by1, $ty)}] $tx2 [expr {max($by2, $ty)}]]
            via_fill m2 m3 [list $tx1 $by1 $tx2 $by2]
        }
        lappend tracks [list $tx1 $tx2]
    }
    foreach span [cut_around [list $bx1 $bx2] $tracks 0 0.3] {
        lassign $span sx1 sx2
        if {$sx2 - $sx1 >= 1.0} {
            via_fill m3 m4 [list $sx1 $by1 $sx2 $by2]
        }
    }
}
