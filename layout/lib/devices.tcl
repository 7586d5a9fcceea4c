# Transistors and taps

namespace eval lay {
    # Device cells drawn in this session
    variable devcells [dict create]

    # Tap types
    variable taptypes [dict create \
        p {diff mvpsd cont mvpsc} \
        n {diff mvnsd cont mvnsc}]
}

# Read a rule value from the kit's draw procedure of a device, so that the
# straps follow the generator
proc lay::gen_rule {device rule} {
    set body [info body sky130::${device}_draw]
    if {[regexp "\\m$rule\\s+(\[0-9.\]+)" $body -> value]} {
        return $value
    }
    return [dict get $sky130::ruleset $rule]
}

proc lay::tag {value} {
    return [string map {. p - m} [format %g $value]]
}

# Apply a magic orientation to a point, or to a rectangle then shift it
proc lay::xform_point {orient x y} {
    switch -- $orient {
        0   {return [list $x $y]}
        90  {return [list $y [expr {-$x}]]}
        180 {return [list [expr {-$x}] [expr {-$y}]]}
        270 {return [list [expr {-$y}] $x]}
        h   {return [list [expr {-$x}] $y]}
        v   {return [list $x [expr {-$y}]]}
        default {error "lay: orientation $orient is not one of 0 90 180 270 h v"}
    }
}

proc lay::xform {orient dx dy rect} {
    lassign $rect x1 y1 x2 y2
    lassign [xform_point $orient $x1 $y1] ax ay
    lassign [xform_point $orient $x2 $y2] bx by
    return [list [snap [expr {min($ax,$bx) + $dx}]] [snap [expr {min($ay,$by) + $dy}]] \
                 [snap [expr {max($ax,$bx) + $dx}]] [snap [expr {max($ay,$by) + $dy}]]]
}

# Magic types of the paint at (x,y) in the edit cell
proc lay::probe {x y} {
    setbox [list [expr {$x - 0.005}] [expr {$y - 0.005}] [expr {$x + 0.005}] [expr {$y + 0.005}]]
    select clear
    select area
    set found [lindex [what -list] 0]
    select clear
    return $found
}

# 1 when any of the magic types is painted at (x,y)
proc lay::has {types x y} {
    foreach type [probe $x $y] {
        if {$type in $types} {
            return 1
        }
    }
    return 0
}

# Find the last y from y_in towards y_out at which one of the types is
# painted at x; they must be present at y_in and absent at y_out
proc lay::edge {types x y_in y_out} {
    while {abs($y_out - $y_in) > 0.006} {
        set middle [snap [expr {($y_in + $y_out) / 2.0}]]
        if {$middle == $y_in || $middle == $y_out} break
        if {[has $types $x $middle]} {
            set y_in $middle
        } else {
            set y_out $middle
        }
    }
    return $y_in
}

# Draw (once) the cell of one transistor with its source and drain straps
#   type      nfet or pfet (sky130_fd_pr__*_g5v0d10v5)
#   w         finger width in um, l gate length in um, nf fingers
#   -gate     both, top or bottom: where the poly contacts and gate bars are
#   -pairs    drain/source strap pairs across each finger (default by width)
#   -spine    width of the metal2 source and drain spines
#   -guard    1 for the kit's tap ring round the device (p+ for nfet, n+ in
#             its own n-well for pfet), with metal1 along its top and bottom;
#             top for the same ring with metal1 along its top only, so that
#             metal1 wires can leave across its bottom
# Returns the cell name and its geometry (see lay::mos).
proc lay::mos_cell {type w l nf args} {
    variable devcells
    set options [dict merge {-gate both -pairs auto -spine auto -guard 0} $args]
    foreach key [dict keys $options] {
        if {$key ni {-gate -pairs -spine -guard}} {
            error "lay::mos_cell: unknown option $key"
        }
    }
    set gate [dict get $options -gate]
    set pairs [dict get $options -pairs]
    set spine [dict get $options -spine]
    set guard [dict get $options -guard]

    # Check the request
    if {$guard ni {0 1 top}} {
        error "lay::mos_cell: -guard $guard is not 0, 1 or top"
    }
    if {$type ni {nfet pfet}} {
        error "lay::mos_cell: type $type is not nfet or pfet"
    }
    if {![string is double -strict $w] || $w < 0.42} {
        error "lay::mos_cell: finger width $w is below the kit's 0.42 um"
    }

    # A finger under 0.84 um has no room for metal2 straps across it, so its
    # one drain and one source column are taken to metal2 beyond the diffusion
    set narrow [expr {$w < 0.84}]
    if {$narrow && ($nf != 1 || $gate eq "both")} {
        error "lay::mos_cell: a finger of $w um, below 0.84 um, needs one finger and the gate on one side"
    }
    if {![string is double -strict $l] || $l < 0.5} {
        error "lay::mos_cell: gate length $l is below 0.5 um"
    }
    if {![string is integer -strict $nf] || $nf < 1} {
        error "lay::mos_cell: finger count $nf is not a positive integer"
    }
    if {$gate ni {both top bottom}} {
        error "lay::mos_cell: -gate $gate is not both, top or bottom"
    }
    if {$pairs eq "auto"} {
        set pairs [expr {max(1, int(ceil($w / 6.0)))}]
    }
    set band [expr {$w / (2.0 * $pairs)}]
    if {!$narrow && $band - 0.14 < 0.26} {
        error "lay::mos_cell: $pairs strap pairs do not fit a $w um finger"
    }
    if {$spine eq "auto"} {
        set spine [snap [expr {max(0.4, min(2.9, $w / 8.0))}]]
    }

    set device sky130_fd_pr__${type}_g5v0d10v5
    set name [format "lull_%s_w%s_l%s_f%d_%s_p%d_s%s%s" \
        [expr {$type eq "nfet" ? "nmos" : "pmos"}] [tag $w] [tag $l] $nf \
        [string index $gate 0] $pairs [tag $spine] \
        [dict get {0 "" 1 _g top _gt} $guard]]
    if {[dict exists $devcells $name]} {
        return [dict get $devcells $name]
    }
    if {[cellname list exists $name] ne "0"} {
        error "lay::mos_cell: a cell $name already exists that this session did not draw"
    }

    # Find the generator's finger pitch
    set gtd [gen_rule $device gate_to_diffcont]
    set gpc [gen_rule $device gate_to_polycont]
    set pitch [expr {$l + 2 * $gtd}]
    set columns {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend columns [snap [expr {-$nf * $pitch / 2.0 + $k * $pitch}]]
    }
    set halfw [expr {$w / 2.0}]
    set cdiff [expr {[dict get $sky130::ruleset contact_size] / 2.0 + [dict get $sky130::ruleset diff_surround]}]

    # Draw the device with the kit's generator
    cellname create $name
    pushstack $name
    set ring [expr {$guard ne "0"}]
    set parameters [dict merge [sky130::${device}_defaults] [dict create \
        w $w l $l nf $nf m 1 guard $ring \
        topc [expr {$gate ne "bottom"}] botc [expr {$gate ne "top"}] \
        viasrc 100 viadrn 100 viagate 100 \
        viagt [expr {100 * $ring}] viagb [expr {$guard eq "1" ? 100 : 0}] viagl 0 viagr 0]]
    set parameters [sky130::${device}_check $parameters]
    sky130::${device}_draw $parameters

    # Find the diffusion contacts, because the generator centres a device
    # with its poly contacts and one with a single gate row is off centre
    set dcont [expr {$type eq "nfet" ? "mvndiffc" : "mvpdiffc"}]
    set x0 [lindex $columns 0]
    set y0 0
    if {$narrow} {
        for {set y [expr {-$w}]} {$y <= $w} {set y [expr {$y + 0.01}]} {
            if {[has $dcont $x0 $y]} {
                set y0 [snap $y]
                break
            }
        }
    }
    if {![has $dcont $x0 $y0]} {
        popstack
        error "lay::mos_cell: no diffusion contact at ($x0, $y0) in $name"
    }
    set top [edge $dcont $x0 $y0 [expr {$w + 1.0}]]
    set bottom [edge $dcont $x0 $y0 [expr {-$w - 1.0}]]
    set yc [snap [expr {($top + $bottom) / 2.0}]]
    if {!$narrow && abs(($top - $bottom) - ($w - 2 * [dict get $sky130::ruleset diff_surround])) > 0.02} {
        popstack
        error "lay::mos_cell: diffusion contacts of $name span $bottom to $top, not $w um less the surround"
    }
    set active [list [expr {$x0 - $cdiff}] [expr {$yc - $halfw}] \
                     [expr {[lindex $columns end] + $cdiff}] [expr {$yc + $halfw}]]

    # Join the poly contact pads into gate bars
    set gx1 [expr {[lindex $columns 0] + $pitch / 2.0 - $l / 2.0 + 0.02}]
    set gx2 [expr {[lindex $columns end] - $pitch / 2.0 + $l / 2.0 - 0.02}]
    set geometry [dict create cell $name type $type w $w l $l nf $nf active $active]
    foreach side {top bottom} sign {1 -1} {
        if {$gate eq "both" || $gate eq $side} {
            set yg [expr {$yc + $sign * ($halfw + $gpc)}]
            set bar [rect m1 [list $gx1 [expr {$yg - 0.115}] $gx2 [expr {$yg + 0.115}]]]
            dict set geometry [expr {$side eq "top" ? "g" : "gb"}] [list m1 $bar]
        }
    }

    # Split the columns, drain first from the left
    set dcols {}
    set scols {}
    foreach x $columns {
        if {[llength $dcols] == [llength $scols]} {lappend dcols $x} else {lappend scols $x}
    }
    set dlast [lindex $dcols end]
    set slast [lindex $scols end]
    set dspine [list [expr {[lindex $dcols 0] + 0.16 - $spine}] 0 [expr {[lindex $dcols 0] + 0.16}] 0]
    if {$slast == [lindex $columns end]} {
        set sx1 [expr {$slast - 0.16}]
    } else {
        set sx1 [expr {$dlast + 0.30}]
    }
    set sspine [list $sx1 0 [expr {$sx1 + $spine}] 0]

    # Take a narrow finger's drain and source columns past the diffusion,
    # away from the gate, to via1 pads that stand in for the spines
    if {$narrow} {
        set sign [expr {$gate eq "top" ? -1 : 1}]
        set edge [expr {$yc + $sign * $halfw}]
        foreach net {d s} x [lrange $columns 0 1] {
            set far [expr {$edge + $sign * 0.32}]
            rect m1 [norm [list [expr {$x - 0.115}] $yc [expr {$x + 0.115}] $far]]
            set pad [contact m1 m2 [norm [list [expr {$x - 0.13}] $edge [expr {$x + 0.13}] $far]]]
            dict set geometry $net [list m2 $pad]
        }
    } else {
        # Strap the fingers with metal2 stripes, drain and source in turn
        set spans [dict create d {} s {}]
        for {set j 0} {$j < 2 * $pairs} {incr j} {
            set y2 [snap [expr {$yc + $halfw - $j * $band - 0.07}]]
            set y1 [snap [expr {$yc + $halfw - ($j + 1) * $band + 0.07}]]
            if {$j % 2 == 0} {
                set net d
                set cols $dcols
                set x1 [lindex $dspine 0]
                set x2 [expr {$dlast + 0.16}]
            } else {
                set net s
                set cols $scols
                set x1 [expr {[lindex $scols 0] - 0.16}]
                set x2 [lindex $sspine 2]
            }
            rect m2 [list $x1 $y1 $x2 $y2]

            # Widen the kit's 0.23 um drain and source metal1 under each via1,
            # which needs 0.26 um plus the one-direction overlap
            foreach x $cols {
                rect m1 [list [expr {$x - 0.13}] [expr {$y1 - 0.03}] [expr {$x + 0.13}] [expr {$y2 + 0.03}]]
                rect via1 [list [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2]
            }
            dict lappend spans $net $y1 $y2
        }
        foreach net {d s} spinerect [list $dspine $sspine] {
            set ys [lsort -real [dict get $spans $net]]
            lassign $spinerect x1 - x2 -
            dict set geometry $net [list m2 [rect m2 [list $x1 [lindex $ys 0] $x2 [lindex $ys end]]]]
        }
    }

    # Check that the generator put metal1 where the straps expect it
    foreach x $columns {
        if {![has {metal1 viali mcon via1 via} $x $yc]} {
            popstack
            error "lay::mos_cell: no metal1 on the diffusion column at x = $x in $name"
        }
    }
    foreach key {g gb} {
        if {[dict exists $geometry $key]} {
            set ybar [lindex [center [lindex [dict get $geometry $key] 1]] 1]
            if {![has {viali mcon} [expr {[lindex $columns 0] + $pitch / 2.0}] $ybar]} {
                popstack
                error "lay::mos_cell: no gate contact under the gate bar of $name"
            }
        }
    }

    # Measure the cell
    select top cell
    set bbox [lmap value [boxum] {snap $value}]
    select clear

    # Locate the guard ring metal1 on the top, and on the bottom where it is
    # drawn; the kit draws the ring 0.325 um inside the cell edge (0.475 um
    # for pfet, whose n-well is wider)
    if {$ring} {
        set margin [expr {$type eq "nfet" ? 0.325 : 0.475}]
        lassign $bbox bx1 by1 bx2 by2
        set half [expr {($bx2 - $bx1) / 2.0 - $margin - 0.085 - 0.03}]
        set xm [expr {($bx1 + $bx2) / 2.0}]
        set rows [list b [expr {$by2 - $margin}]]
        if {$guard eq "1"} {
            lappend rows bb [expr {$by1 + $margin}]
        }
        foreach {key yr} $rows {
            if {![has {viali mcon} $xm $yr]} {
                popstack
                error "lay::mos_cell: no guard ring contact at ($xm, $yr) in $name"
            }
            dict set geometry $key [list m1 [list [expr {$xm - $half}] [expr {$yr - 0.115}] \
                                                  [expr {$xm + $half}] [expr {$yr + 0.115}]]]
        }
    }
    popstack
    dict set geometry bbox $bbox
    if {$type eq "pfet"} {
        dict set geometry well [grow $active 0.33]
    }
    dict set devcells $name $geometry
    return $geometry
}

# Place a transistor with its lower-left corner at (x,y)
#   lay::mos NAME TYPE W L NF X Y ?-orient O? ?mos_cell options?
# Returns a dict: inst, cell, bbox, active (diffusion), well (pfet: least
# n-well), g and gb (gate bars, m1), d and s (drain and source spines, m2),
# b and bb (guard ring top and bottom, m1); each connection is
# {layer {x1 y1 x2 y2}} in the edit cell.
proc lay::mos {name type w l nf x y args} {
    set orient 0
    if {[dict exists $args -orient]} {
        set orient [dict get $args -orient]
        dict unset args -orient
    }
    set cellgeom [mos_cell $type $w $l $nf {*}$args]
    set placed [place $name [dict get $cellgeom cell] $x $y $orient [dict get $cellgeom bbox]]
    lassign $placed dx dy
    set result [dict create inst $name cell [dict get $cellgeom cell] orient $orient]
    foreach key {bbox active well} {
        if {[dict exists $cellgeom $key]} {
            dict set result $key [xform $orient $dx $dy [dict get $cellgeom $key]]
        }
    }
    foreach key {g gb d s b bb} {
        if {[dict exists $cellgeom $key]} {
            lassign [dict get $cellgeom $key] layer rect
            dict set result $key [list $layer [xform $orient $dx $dy $rect]]
        }
    }
    return $result
}

# Place an instance so that its bounding box, after the orientation, has
# its lower-left corner at (x,y); returns the offset of the cell origin
proc lay::place {name cell x y orient bbox} {
    set turned [xform $orient 0 0 $bbox]
    set dx [snap [expr {$x - [lindex $turned 0]}]]
    set dy [snap [expr {$y - [lindex $turned 1]}]]
    select clear
    set magic_orient [expr {$orient eq "0" ? "" : $orient}]
    set inst [getcell $cell {*}$magic_orient child 0 0 parent [fmt $dx] [fmt $dy]]
    select cell $inst
    identify $name

    # Check the orientation arithmetic against the placed instance. Its box
    # may hold more than the one measured when the cell was drawn, because
    # Magic adds a PMOS cell's implied n-well to it once a DRC style is set.
    set expected [xform $orient $dx $dy $bbox]
    lassign [boxum] gx1 gy1 gx2 gy2
    lassign $expected wx1 wy1 wx2 wy2
    if {$gx1 > $wx1 + 0.003 || $gy1 > $wy1 + 0.003 || $gx2 < $wx2 - 0.003 || $gy2 < $wy2 - 0.003} {
        select clear
        error "lay::place: $name landed at [boxum], expected $expected"
    }
    select clear
    return [list $dx $dy]
}

# Draw a tap strip over the diffusion rectangle {x1 y1 x2 y2}, p (p+ in a
# p-well) or n (n+ in an n-well), contacted up to metal1 along its length;
# returns {m1 rect}
proc lay::tap {kind rect} {
    variable taptypes
    if {![dict exists $taptypes $kind]} {
        error "lay::tap: kind $kind is not p or n"
    }
    lassign [norm $rect] x1 y1 x2 y2
    set horizontal [expr {$x2 - $x1 >= $y2 - $y1}]
    set short [expr {$horizontal ? $y2 - $y1 : $x2 - $x1}]
    set long [expr {$horizontal ? $x2 - $x1 : $y2 - $y1}]
    if {$short < 0.29 - 1e-6 || $long < 0.71 - 1e-6} {
        error "lay::tap: tap $rect is smaller than 0.29 by 0.71 um"
    }
    lassign [center [list $x1 $y1 $x2 $y2]] xc yc

    # Lay contact, li, mcon and metal1 strips along the tap
    set strips {}
    foreach {halfshort inset} {0.085 0.12  0.085 0.04  0.085 0.18  0.115 0.12} {
        if {$horizontal} {
            lappend strips [list [expr {$x1 + $inset}] [expr {$yc - $halfshort}] \
                                 [expr {$x2 - $inset}] [expr {$yc + $halfshort}]]
        } else {
            lappend strips [list [expr {$xc - $halfshort}] [expr {$y1 + $inset}] \
                                 [expr {$xc + $halfshort}] [expr {$y2 - $inset}]]
        }
    }
    lassign $strips contact listrip mconstrip m1strip
    rect [dict get $taptypes $kind diff] [list $x1 $y1 $x2 $y2]
    rect li $listrip
    rect [dict get $taptypes $kind cont] $contact
    rect m1 $m1strip
    rect mcon $mconstrip
    return [list m1 $m1strip]
}

# Draw a closed tap ring with outer diffusion edge rect and the given
# width, contacted all round; returns {m1 outer inner}, its metal1 ring
proc lay::tap_ring {kind rect {width 0.29}} {
    variable taptypes
    if {![dict exists $taptypes $kind]} {
        error "lay::tap_ring: kind $kind is not p or n"
    }
    lassign [norm $rect] x1 y1 x2 y2
    if {$width < 0.29 - 1e-6} {
        error "lay::tap_ring: width $width is below 0.29 um"
    }
    if {$x2 - $x1 < 2 * $width + 0.8 || $y2 - $y1 < 2 * $width + 0.8} {
        error "lay::tap_ring: ring $rect is too small for its width"
    }
    set half [expr {$width / 2.0}]

    # Centre lines
    set cx1 [expr {$x1 + $half}]
    set cx2 [expr {$x2 - $half}]
    set cy1 [expr {$y1 + $half}]
    set cy2 [expr {$y2 - $half}]

    # Paint diffusion, li and metal1 all round
    foreach {layer hw} [list [dict get $taptypes $kind diff] $half li 0.085 m1 0.115] {
        rect $layer [list [expr {$cx1 - $hw}] [expr {$cy1 - $hw}] [expr {$cx2 + $hw}] [expr {$cy1 + $hw}]]
        rect $layer [list [expr {$cx1 - $hw}] [expr {$cy2 - $hw}] [expr {$cx2 + $hw}] [expr {$cy2 + $hw}]]
        rect $layer [list [expr {$cx1 - $hw}] [expr {$cy1 - $hw}] [expr {$cx1 + $hw}] [expr {$cy2 + $hw}]]
        rect $layer [list [expr {$cx2 - $hw}] [expr {$cy1 - $hw}] [expr {$cx2 + $hw}] [expr {$cy2 + $hw}]]
    }

    # Contact the top and bottom whole, and the sides short of the corners
    set cont [dict get $taptypes $kind cont]
    foreach {type gap} [list $cont 0.17 mcon 0.19] {
        foreach yc [list $cy1 $cy2] {
            rect $type [list $cx1 [expr {$yc - 0.085}] $cx2 [expr {$yc + 0.085}]]
        }
        foreach xc [list $cx1 $cx2] {
            rect $type [list [expr {$xc - 0.085}] [expr {$cy1 + 0.085 + $gap}] [expr {$xc + 0.085}] [expr {$cy2 - 0.085 - $gap}]]
        }
    }
    return [list m1 [list [expr {$cx1 - 0.115}] [expr {$cy1 - 0.115}] [expr {$cx2 + 0.115}] [expr {$cy2 + 0.115}]] \
                    [list [expr {$cx1 + 0.115}] [expr {$cy1 + 0.115}] [expr {$cx2 - 0.115}] [expr {$cy2 - 0.115}]]]
}

# Extend a gate bar (key g or gb of a placed device) by reach past the
# device's bounding box on the given side, and put a via stack from metal1
# up to layer at its end; returns the pad, or the bar's end on metal1
proc lay::gate_via {dev key side layer {reach 0.6}} {
    lassign [dict get $dev $key] barlayer bar
    lassign $bar x1 y1 x2 y2
    lassign [dict get $dev bbox] bx1 by1 bx2 by2
    if {$x2 - $x1 >= $y2 - $y1} {
        set yc [expr {($y1 + $y2) / 2.0}]
        switch -- $side {
            left  {set xc [expr {$bx1 - $reach}]; rect $barlayer [list $xc $y1 $x1 $y2]}
            right {set xc [expr {$bx2 + $reach}]; rect $barlayer [list $x2 $y1 $xc $y2]}
            default {error "lay::gate_via: side $side of a horizontal gate bar is not left or right"}
        }
        set dir h
        set end [list [expr {$xc - 0.115}] $y1 [expr {$xc + 0.115}] $y2]
    } else {
        set xc [expr {($x1 + $x2) / 2.0}]
        switch -- $side {
            bottom {set yc [expr {$by1 - $reach}]; rect $barlayer [list $x1 $yc $x2 $y1]}
            top    {set yc [expr {$by2 + $reach}]; rect $barlayer [list $x1 $y2 $x2 $yc]}
            default {error "lay::gate_via: side $side of a vertical gate bar is not bottom or top"}
        }
        set dir v
        set end [list $x1 [expr {$yc - 0.115}] $x2 [expr {$yc + 0.115}]]
    }
    if {$layer eq $barlayer} {
        return $end
    }
    return [via $barlayer $layer $xc $yc $dir]
}

# 1 when the spines of a placed device run along y, as they do unless it
# is turned by 90 or 270 degrees; a short spine of a narrow finger can be
# wider than it is long, so its shape does not tell
proc lay::spine_vertical {dev} {
    if {[dict exists $dev orient]} {
        return [expr {[dict get $dev orient] ni {90 270}}]
    }
    error "lay: the device has no orientation to tell its spine direction"
}

# Put a via stack from a spine (key d or s of a placed device, on metal2)
# to layer, on the spine at position along (its centre by default)
proc lay::spine_via {dev key layer {along ""}} {
    lassign [dict get $dev $key] spinelayer spine
    lassign $spine x1 y1 x2 y2
    set vertical [spine_vertical $dev]
    if {$along eq ""} {
        set along [expr {$vertical ? ($y1 + $y2) / 2.0 : ($x1 + $x2) / 2.0}]
    }
    if {$vertical} {
        set x [expr {($x1 + $x2) / 2.0}]
        set y $along
        set dir v
    } else {
        set x $along
        set y [expr {($y1 + $y2) / 2.0}]
        set dir h
    }
    if {[level $layer] > [level $spinelayer]} {
        return [via $spinelayer $layer $x $y $dir]
    }
    return [via $layer $spinelayer $x $y $dir]
}

# Extend a spine along its length to the coordinate to (y for a vertical
# spine, x for a horizontal one); returns the added rectangle
proc lay::spine_extend {dev key to} {
    lassign [dict get $dev $key] spinelayer spine
    lassign $spine x1 y1 x2 y2
    if {[spine_vertical $dev]} {
        if {$to > $y2} {return [rect $spinelayer [list $x1 $y2 $x2 $to]]}
        return [rect $spinelayer [list $x1 $to $x2 $y1]]
    }
    if {$to > $x2} {return [rect $spinelayer [list $x2 $y1 $to $y2]]}
    return [rect $spinelayer [list $to $y1 $x1 $y2]]
}

# Paint an n-well over rect with an n+ tap strip along one side (bottom,
# top, left or right); returns a dict: nwell, tap ({m1 rect}), and inside,
# where MV p-diffusion may go
proc lay::nwell {rect {side bottom}} {
    lassign [norm $rect] x1 y1 x2 y2
    set edge 0.4
    set strip 0.29
    set clear [expr {$edge + $strip + 0.27}]
    if {$x2 - $x1 < 0.84 + 2 * $edge || $y2 - $y1 < 0.84 + 2 * $edge} {
        error "lay::nwell: n-well $rect is too small for a tap"
    }
    switch -- $side {
        bottom {
            set taprect [list [expr {$x1 + $edge}] [expr {$y1 + $edge}] [expr {$x2 - $edge}] [expr {$y1 + $edge + $strip}]]
            set inside [list [expr {$x1 + 0.33}] [expr {$y1 + $clear}] [expr {$x2 - 0.33}] [expr {$y2 - 0.33}]]
        }
        top {
            set taprect [list [expr {$x1 + $edge}] [expr {$y2 - $edge - $strip}] [expr {$x2 - $edge}] [expr {$y2 - $edge}]]
            set inside [list [expr {$x1 + 0.33}] [expr {$y1 + 0.33}] [expr {$x2 - 0.33}] [expr {$y2 - $clear}]]
        }
        left {
            set taprect [list [expr {$x1 + $edge}] [expr {$y1 + $edge}] [expr {$x1 + $edge + $strip}] [expr {$y2 - $edge}]]
            set inside [list [expr {$x1 + $clear}] [expr {$y1 + 0.33}] [expr {$x2 - 0.33}] [expr {$y2 - 0.33}]]
        }
        right {
            set taprect [list [expr {$x2 - $edge - $strip}] [expr {$y1 + $edge}] [expr {$x2 - $edge}] [expr {$y2 - $edge}]]
            set inside [list [expr {$x1 + 0.33}] [expr {$y1 + 0.33}] [expr {$x2 - $clear}] [expr {$y2 - 0.33}]]
        }
        default {error "lay::nwell: side $side is not bottom, top, left or right"}
    }
    rect nwell [list $x1 $y1 $x2 $y2]
    set tap [tap n $taprect]
    return [dict create nwell [list $x1 $y1 $x2 $y2] tap $tap inside $inside]
}
