# Grounded guard ring

if {[info commands ::lay::rect] eq ""} {
    source [file join [file dirname [info script]] route.tcl]
}

namespace eval lay {
    # Magic types of the p+ tap and its contact, thick-oxide and core
    variable guard_types [dict create \
        mv {diff mvpsd cont mvpsc} \
        lv {diff psd cont psc}]
}

# Closed p+ tap ring around the box {x1 y1 x2 y2}, at -space from it, with
# li1 and metal1 over its whole width and contacts along every side;
# returns a dict with the outer and inner edges of the ring
proc lay::guard_ring {box args} {
    variable guard_types
    set options [dict create -width 1.0 -space 1.0 -kind mv -net VSS]
    foreach {key value} $args {
        if {![dict exists $options $key]} {
            error "guard_ring: unknown option $key (known: [dict keys $options])"
        }
        dict set options $key $value
    }
    set width [dict get $options -width]
    set space [dict get $options -space]
    set kind [dict get $options -kind]
    if {![string is double -strict $width] || $width < 1.0 - 1e-6} {
        error "guard_ring: width $width is below 1 um"
    }
    if {![string is double -strict $space] || $space < 0} {
        error "guard_ring: space $space is not a distance"
    }
    if {![dict exists $guard_types $kind]} {
        error "guard_ring: kind $kind is not one of [dict keys $guard_types]"
    }
    lassign [norm $box] bx1 by1 bx2 by2

    # Edges of the ring
    set x1 [snap [expr {$bx1 - $space - $width}]]
    set y1 [snap [expr {$by1 - $space - $width}]]
    set x2 [snap [expr {$bx2 + $space + $width}]]
    set y2 [snap [expr {$by2 + $space + $width}]]
    set ix1 [snap [expr {$x1 + $width}]]
    set iy1 [snap [expr {$y1 + $width}]]
    set ix2 [snap [expr {$x2 - $width}]]
    set iy2 [snap [expr {$y2 - $width}]]
    set sides [list \
        [list $x1 $y1 $x2 $iy1] [list $x1 $iy2 $x2 $y2] \
        [list $x1 $iy1 $ix1 $iy2] [list $ix2 $iy1 $x2 $iy2]]

    # Tap, li1 and metal1 over the whole ring
    foreach layer [list [dict get $guard_types $kind diff] li m1] {
        foreach side $sides {
            rect $layer $side
        }
    }

    # Contacts along each side, inset from the edges; the side strips stop
    # short of the top and bottom strips, so that no contact turns a corner
    set inset 0.25
    set corner_gap 0.4
    foreach type [list [dict get $guard_types $kind cont] mcon] {
        foreach side [lrange $sides 0 1] {
            lassign $side sx1 sy1 sx2 sy2
            rect $type [list [expr {$sx1 + $inset}] [expr {$sy1 + $inset}] \
                    [expr {$sx2 - $inset}] [expr {$sy2 - $inset}]]
        }
        foreach side [lrange $sides 2 3] {
            lassign $side sx1 sy1 sx2 sy2
            rect $type [list [expr {$sx1 + $inset}] [expr {$sy1 + $corner_gap}] \
                    [expr {$sx2 - $inset}] [expr {$sy2 - $corner_gap}]]
        }
    }

    # Label on the bottom side
    pin [dict get $options -net] m1 [list $x1 $y1 [expr {$x1 + 4 * $width}] $iy1] ground inout

    return [dict create outer [list $x1 $y1 $x2 $y2] inner [list $ix1 $iy1 $ix2 $iy2] \
            width $width sides $sides]
}
