# Wires, vias and port labels

namespace eval lay {
    variable grid 0.005

    # Minimum widths (um) and areas (um2)
    variable min_width [dict create li 0.17 m1 0.14 m2 0.14 m3 0.30 m4 0.30 m5 1.60 poly 0.15]
    variable min_area [dict create li 0.0561 m1 0.083 m2 0.0676 m3 0.24 m4 0.24 m5 4.0 poly 0.0]

    # Magic layer names
    variable magic_layer [dict create li locali m1 metal1 m2 metal2 m3 metal3 \
        m4 metal4 m5 metal5 poly poly]

    # Contact between adjacent layers: magic type, minimum contact size,
    # surround of the lower and upper layer on every side, and the extra
    # surround needed on one pair of opposite sides
    variable contacts [dict create \
        poly,li {type pc    size 0.17 low 0.05  high 0.0   extra 0.08} \
        li,m1   {type mcon  size 0.17 low 0.0   high 0.03  extra 0.06} \
        m1,m2   {type via1  size 0.26 low 0.0   high 0.0   extra 0.03} \
        m2,m3   {type via2  size 0.28 low 0.0   high 0.025 extra 0.045} \
        m3,m4   {type via3  size 0.32 low 0.0   high 0.005 extra 0.03} \
        m4,m5   {type via4  size 1.18 low 0.0   high 0.12  extra 0.0}]

    variable stack {poly li m1 m2 m3 m4 m5}
}

proc lay::snap {value} {
    variable grid
    set text [format %.3f [expr {round($value / $grid) * $grid}]]
    regsub {\.?0+$} $text {} text
    if {$text in {"" "-" "-0"}} {
        set text 0
    }
    return $text
}

proc lay::fmt {value} {
    return [format %.3fum [snap $value]]
}

proc lay::setbox {rect} {
    lassign $rect x1 y1 x2 y2
    box values [fmt $x1] [fmt $y1] [fmt $x2] [fmt $y2]
}

proc lay::mlayer {layer} {
    variable magic_layer
    if {[dict exists $magic_layer $layer]} {
        return [dict get $magic_layer $layer]
    }
    return $layer
}

# Paint a rectangle {x1 y1 x2 y2} on one layer (short or magic name)
proc lay::rect {layer rect} {
    lassign [norm $rect] x1 y1 x2 y2
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "lay::rect: empty rectangle $rect on $layer"
    }
    setbox [list $x1 $y1 $x2 $y2]
    paint [mlayer $layer]
    return [list $x1 $y1 $x2 $y2]
}

proc lay::norm {rect} {
    lassign $rect x1 y1 x2 y2
    return [list [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] \
                 [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]]
}

proc lay::grow {rect by} {
    lassign $rect x1 y1 x2 y2
    return [list [expr {$x1 - $by}] [expr {$y1 - $by}] [expr {$x2 + $by}] [expr {$y2 + $by}]]
}

proc lay::center {rect} {
    lassign $rect x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

proc lay::union {a b} {
    if {$a eq ""} {return $b}
    if {$b eq ""} {return $a}
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [list [expr {min($ax1,$bx1)}] [expr {min($ay1,$by1)}] \
                 [expr {max($ax2,$bx2)}] [expr {max($ay2,$by2)}]]
}

# Draw a horizontal or vertical wire from (x1,y1) to (x2,y2), its ends
# extended by half the width
proc lay::wire {layer x1 y1 x2 y2 {width ""}} {
    variable min_width
    if {$width eq ""} {
        set width [dict get $min_width $layer]
    }
    if {$width < [dict get $min_width $layer] - 1e-6} {
        error "lay::wire: $width um is below the minimum width of $layer"
    }
    if {$x1 != $x2 && $y1 != $y2} {
        error "lay::wire: ($x1,$y1) to ($x2,$y2) is not horizontal or vertical"
    }
    set half [snapup [expr {$width / 2.0}]]
    return [rect $layer [grow [norm [list $x1 $y1 $x2 $y2]] $half]]
}

# Draw a Manhattan path through the points {x1 y1 x2 y2 ...}
proc lay::path {layer width points} {
    if {[llength $points] < 4 || [llength $points] % 2} {
        error "lay::path: need at least two points, got {$points}"
    }
    set painted {}
    foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
        lappend painted [wire $layer $x1 $y1 $x2 $y2 $width]
    }
    return $painted
}

# Index of a layer in the stack
proc lay::level {layer} {
    variable stack
    set index [lsearch -exact $stack $layer]
    if {$index < 0} {
        error "lay: unknown routing layer $layer"
    }
    return $index
}

# Fill a pad {x1 y1 x2 y2} of two adjacent layers with their contact; the
# one-direction surround goes along the longer side of the pad
proc lay::contact {low high pad} {
    variable contacts
    set rule [dict get $contacts $low,$high]
    lassign [norm $pad] x1 y1 x2 y2
    set size  [dict get $rule size]
    set edge  [expr {max([dict get $rule low], [dict get $rule high])}]
    set extra [dict get $rule extra]
    if {$x2 - $x1 >= $y2 - $y1} {
        set cut [list [expr {$x1 + $edge + $extra}] [expr {$y1 + $edge}] \
                      [expr {$x2 - $edge - $extra}] [expr {$y2 - $edge}]]
    } else {
        set cut [list [expr {$x1 + $edge}] [expr {$y1 + $edge + $extra}] \
                      [expr {$x2 - $edge}] [expr {$y2 - $edge - $extra}]]
    }
    lassign $cut cx1 cy1 cx2 cy2
    if {$cx2 - $cx1 < $size - 1e-6 || $cy2 - $cy1 < $size - 1e-6} {
        error "lay::contact: pad $pad is too small for a $low to $high contact"
    }
    rect $low  [list $x1 $y1 $x2 $y2]
    rect $high [list $x1 $y1 $x2 $y2]
    rect [dict get $rule type] $cut
    return [list $x1 $y1 $x2 $y2]
}

# Smallest pad {short long} that holds a contact between adjacent layers
proc lay::pad_size {low high} {
    variable contacts
    variable min_width
    set rule [dict get $contacts $low,$high]
    set edge [expr {max([dict get $rule low], [dict get $rule high])}]
    set short [expr {[dict get $rule size] + 2 * $edge}]
    set long  [expr {$short + 2 * [dict get $rule extra]}]
    foreach layer [list $low $high] {
        set short [expr {max($short, [dict get $min_width $layer])}]
    }
    return [list [snapup $short] [snapup $long]]
}

proc lay::snapup {value} {
    variable grid
    return [expr {ceil($value / $grid - 1e-6) * $grid}]
}

# Put a via stack from layer low up to layer high centred at (x,y); the
# pad is the smallest that every level accepts, long along dir (h or v),
# unless a size {width height} is given; returns the pad
proc lay::via {low high x y {dir h} {size ""}} {
    variable stack
    set from [level $low]
    set to [level $high]
    if {$to <= $from} {
        error "lay::via: $high is not above $low"
    }
    set short 0
    set long 0
    for {set index $from} {$index < $to} {incr index} {
        lassign [pad_size [lindex $stack $index] [lindex $stack [expr {$index + 1}]]] s l
        set short [expr {max($short, $s)}]
        set long [expr {max($long, $l)}]
    }
    if {$size ne ""} {
        lassign $size padw padh
    } elseif {$dir eq "h"} {
        set padw $long
        set padh $short
    } else {
        set padw $short
        set padh $long
    }
    set x [snap $x]
    set y [snap $y]
    set halfw [snapup [expr {$padw / 2.0}]]
    set halfh [snapup [expr {$padh / 2.0}]]
    set pad [list [snap [expr {$x - $halfw}]] [snap [expr {$y - $halfh}]] \
                  [snap [expr {$x + $halfw}]] [snap [expr {$y + $halfh}]]]
    for {set index $from} {$index < $to} {incr index} {
        contact [lindex $stack $index] [lindex $stack [expr {$index + 1}]] $pad
    }

    # Lengthen the pad on a layer that the stack passes through when the
    # pad alone is below that layer's minimum area
    variable min_area
    set area [expr {2 * $halfw * 2 * $halfh}]
    for {set index [expr {$from + 1}]} {$index < $to} {incr index} {
        set layer [lindex $stack $index]
        set need [dict get $min_area $layer]
        if {$area >= $need} continue
        if {$halfw >= $halfh} {
            set grow [snapup [expr {($need / (2 * $halfh) - 2 * $halfw) / 2.0}]]
            rect $layer [list [expr {$x - $halfw - $grow}] [lindex $pad 1] [expr {$x + $halfw + $grow}] [lindex $pad 3]]
        } else {
            set grow [snapup [expr {($need / (2 * $halfw) - 2 * $halfh) / 2.0}]]
            rect $layer [list [lindex $pad 0] [expr {$y - $halfh - $grow}] [lindex $pad 2] [expr {$y + $halfh + $grow}]]
        }
    }
    return $pad
}

# Fill a whole overlap rectangle with contacts from low up to high
proc lay::via_fill {low high rect} {
    variable stack
    set from [level $low]
    set to [level $high]
    for {set index $from} {$index < $to} {incr index} {
        contact [lindex $stack $index] [lindex $stack [expr {$index + 1}]] $rect
    }
    return $rect
}

# Label a port on metal in the edit cell, painting the metal under it
proc lay::pin {name layer rect {use signal} {class inout}} {
    rect $layer $rect
    setbox $rect
    label $name c [mlayer $layer]
    select clear
    setbox $rect
    select area label
    port make
    port use $use
    port class $class
    select clear
    return $rect
}

# Name the net of the metal under rect with a plain label, not a port
proc lay::net_label {name layer rect} {
    if {$layer ni {li m1 m2 m3 m4 m5}} {
        error "lay::net_label: $layer is not a metal"
    }
    lassign [center $rect] x y
    setbox [list [expr {$x - 0.005}] [expr {$y - 0.005}] [expr {$x + 0.005}] [expr {$y + 0.005}]]
    select clear
    select area
    set types [lindex [what -list] 0]
    select clear
    if {[mlayer $layer] ni $types} {
        error "lay::net_label: no [mlayer $layer] under the label $name at ($x, $y)"
    }
    setbox $rect
    label $name c [mlayer $layer]
    select clear
    return $rect
}

# Box in um, whatever the display units are
proc lay::boxum {} {
    set saved [units]
    units microns
    set values [box values]
    units {*}$saved
    return $values
}

# Write a top cell, its lull_ subcells and the kit's generated device cells
# to build/mag, and its GDS to build/gds, below the current directory
proc lay::write {cell} {
    file mkdir build/gds build/mag
    set cells [list $cell]
    foreach pattern {lull_* sky130_fd_pr__*} {
        lappend cells {*}[lsearch -all -inline -glob [cellname list allcells] $pattern]
    }
    set cells [lsort -unique $cells]
    foreach name $cells {
        cellname filepath $name build/mag
    }
    writeall force {*}$cells
    load $cell
    gds write build/gds/$cell.gds
    return build/gds/$cell.gds
}
