# Isolated p-well in deep n-well

namespace eval lay {
    # Deep n-well rules (um): n-well ring overlap outside and inside the
    # deep n-well, and the spacing of any other n-well
    variable dnwell_rules [dict create ring_out 0.5 ring_in 1.1 nwell_space 4.5]
}

# Distance from the deep n-well edge to the area where NMOS diffusion may
# go: the ring, then 0.13 um to the p+ tap and 0.37 um past it (or 0.34 um
# to the ring when there is no p+ tap)
proc lay::isowell_margin {{ptap 1}} {
    variable dnwell_rules
    set ring_in [dict get $dnwell_rules ring_in]
    if {$ptap} {
        return [snap [expr {$ring_in + 0.13 + 0.29 + 0.37}]]
    }
    return [snap [expr {$ring_in + 0.34}]]
}

# Draw an isolated p-well with the deep n-well over rect {x1 y1 x2 y2}: an
# n-well ring over the deep n-well edge carrying an n+ tap ring, and inside
# it a p+ tap ring for the p-well (-ptap 0 leaves it out).
# Returns a dict:
#   dnwell  the deep n-well rectangle
#   nwell   outer edge of the n-well ring
#   ntap    {m1 outer inner} metal1 ring of the n+ tap
#   ptap    {m1 outer inner} metal1 ring of the p+ tap
#   pwell   the isolated p-well (inner edge of the n-well ring)
#   inside  where NMOS diffusion may go
proc lay::isowell {rect args} {
    variable dnwell_rules
    set options [dict merge {-ptap 1} $args]
    foreach key [dict keys $options] {
        if {$key ne "-ptap"} {
            error "lay::isowell: unknown option $key"
        }
    }
    if {[dict get $options -ptap] ni {0 1}} {
        error "lay::isowell: -ptap [dict get $options -ptap] is not 0 or 1"
    }
    lassign [norm $rect] x1 y1 x2 y2
    set ring_out [dict get $dnwell_rules ring_out]
    set ring_in [dict get $dnwell_rules ring_in]
    if {$x2 - $x1 < 2 * $ring_in + 3.0 || $y2 - $y1 < 2 * $ring_in + 3.0} {
        error "lay::isowell: deep n-well $rect leaves no room inside its ring"
    }
    set dnw [list $x1 $y1 $x2 $y2]
    set outer [grow $dnw $ring_out]
    set pwell [grow $dnw -$ring_in]

    # Paint the deep n-well and the n-well ring
    rect dnwell $dnw
    lassign $outer ox1 oy1 ox2 oy2
    lassign $pwell px1 py1 px2 py2
    rect nwell [list $ox1 $oy1 $ox2 $py1]
    rect nwell [list $ox1 $py2 $ox2 $oy2]
    rect nwell [list $ox1 $py1 $px1 $py2]
    rect nwell [list $px2 $py1 $ox2 $py2]

    # Paint the p-well for extraction of the .mag; GDS has no p-well layer,
    # and Magic's reader rebuilds it as deep n-well less n-well
    rect pwell $pwell

    # Tap the ring in its middle
    set middle [expr {($ring_out + $ring_in) / 2.0 - $ring_out}]
    set ntap [tap_ring n [grow $dnw [expr {0.145 - $middle}]]]
    set result [dict create dnwell $dnw nwell $outer ntap $ntap pwell $pwell]

    # Tap the p-well 0.13 um inside the ring
    if {[dict get $options -ptap]} {
        dict set result ptap [tap_ring p [grow $pwell -0.13]]
    }
    dict set result inside [grow $dnw -[isowell_margin [dict get $options -ptap]]]
    return $result
}
