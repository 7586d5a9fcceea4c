# lull_midrail layout

set root [file normalize [file join [file dirname [info script]] ..]]
foreach part {route tracks sets devices dnwell caparray guard} {
    source [file join $root layout lib $part.tcl]
}
cd $root
set cell lull_midrail
puts "lull_midrail: drawing"

# Array and strap sizes (um)
set unit 25
set rows 9
set pattern {D A A A H B B B L L B B B H A A A D}
set bus 3.0
set strap 4.0
set side_gap 1.0

# Signal ports, routed in the channel to the right end of the block
set signal_ports {CLK}

# Row heights. Device boxes stand on y = 0 with their pins below; the deep
# n-well reaches lower than the isowell margin, so that the gate vias of
# its devices clear the p+ ring.
set pin_y -0.5
set iso_bottom -2.5
set rail_gap 0.3
set tier_gap 1.7

namespace eval midrail {
    variable devices [dict create]
    variable pins {}
    variable ups {}
}

# Draw the capacitor array in a cell of its own, which keeps its bus labels
# out of the top cell's ports
puts "lull_midrail: capacitor array"
cellname create lull_midcap
load lull_midcap
set plan [lay::caparray -unit $unit -rows $rows -pattern $pattern -bus $bus -origin {0 0}]
lay::caparray_report $plan
cellname create $cell
load $cell
edit

# Exit tracks of the array. Each column's metal2 track runs from its own
# bus up through the buses above it, so a wire rising to a higher bus must
# pass between the tracks of the lower ones.
set bus_order [lreverse [dict get $plan below]]
set exits {}
foreach exit [dict get $plan exits] {
    lassign $exit side net x1 x2
    if {$side eq "below"} {
        lappend exits [list $net $x1 $x2]
    }
}

# Tracks that each bus's rising wires must keep clear of
set in_way [dict create]
foreach net $bus_order {
    dict set in_way $net [lay::tracks_in_way $net $exits $bus_order]
}
set track_clearance 0.5

# Switch row: region, well kind, and its devices as
# {name type w l fingers orientation {drain gate source} wide}
set row {
    lowA mid {
        {XHA2P pfet 25 0.5 2 0 {GA2A P1 MID}}
        {XHA4P pfet 20 0.5 1 0 {GB2A P2B MID}}
    }
    subA sub {
        {XHA2N nfet 10 0.5 1 0 {GA2A P1 VSS}}
        {XHA4N nfet 2.5 0.5 2 0 {GB2A P2B VSS}}
        {SB2A nfet 21 0.5 6 h {CFA_B GB2A VSS} 1}
    }
    midA mid {
        {SA2A pfet 21 0.5 20 0 {CFA_B GA2A MID} 1}
    }
    vddA vdd {
        {SA1A pfet 21 0.5 20 h {CFA_T GA1A VDD} 1}
        {XHA1P pfet 10 0.5 2 0 {GA1A P1 VDD}}
        {XHA3P pfet 10 0.5 1 0 {GB1A P2B VDD}}
    }
    iso iso {
        {XHA1N nfet 10 0.5 2 0 {GA1A P1 MID}}
        {XHA3N nfet 10 0.5 1 0 {GB1A P2B MID}}
        {SB1A nfet 21 0.5 6 0 {CFA_T GB1A MID} 1}
        {SB1B nfet 21 0.5 6 h {CFB_T GB1B MID} 1}
        {XHB3N nfet 10 0.5 1 h {GB1B P1B MID}}
        {XHB1N nfet 10 0.5 2 h {GA1B P2 MID}}
    }
    vddB vdd {
        {XHB3P pfet 10 0.5 1 h {GB1B P1B VDD}}
        {XHB1P pfet 10 0.5 2 h {GA1B P2 VDD}}
        {SA1B pfet 21 0.5 20 0 {CFB_T GA1B VDD} 1}
    }
    midB mid {
        {SA2B pfet 21 0.5 20 h {CFB_B GA2B MID} 1}
    }
    subB sub {
        {SB2B nfet 21 0.5 6 0 {CFB_B GB2B VSS} 1}
        {XHB4N nfet 2.5 0.5 2 h {GB2B P1B VSS}}
        {XHB2N nfet 10 0.5 1 h {GA2B P2 VSS}}
    }
    lowB mid {
        {XHB4P pfet 20 0.5 1 h {GB2B P1B MID}}
        {XHB2P pfet 25 0.5 2 h {GA2B P2 MID}}
    }
}
set rail_net [dict create sub VSS mid MID vdd VDD]

# Logic columns, PMOS over NMOS: clock input, non-overlap generator and
# phase buffers. Inverters are mirrored, so that each output faces the gate
# riser of the column after it.
set logic {
    {{XI0P pfet 2.5 0.5 1 h {CKB CLK VDD}} {XI0N nfet 1 0.5 1 h {CKB CLK VSS}}}
    {{XI1P pfet 2.5 0.5 1 h {CK CKB VDD}} {XI1N nfet 1 0.5 1 h {CK CKB VSS}}}
    {{XN1PA pfet 5 0.5 1 h {XN1X CK VDD}} {XN1NA nfet 1 0.5 1 h {P1N CK VSS}}}
    {{XN1PB pfet 5 0.5 1 h {P1N P2D XN1X}} {XN1NB nfet 1 0.5 1 h {P1N P2D VSS}}}
    {{XD10P pfet 1 1 1 h {D10 P1N VDD}} {XD10N nfet 1 1 1 h {D10 P1N VSS}}}
    {{XD11P pfet 1 1 1 h {D11 D10 VDD}} {XD11N nfet 1 1 1 h {D11 D10 VSS}}}
    {{XD12P pfet 1 1 1 h {D12 D11 VDD}} {XD12N nfet 1 1 1 h {D12 D11 VSS}}}
    {{XD13P pfet 1 1 1 h {P1D D12 VDD}} {XD13N nfet 1 1 1 h {P1D D12 VSS}}}
    {{XB10P pfet 2.5 0.5 1 h {P1X P1N VDD}} {XB10N nfet 1 0.5 1 h {P1X P1N VSS}}}
    {{XB11P pfet 10 0.5 1 h {P1 P1X VDD}} {XB11N nfet 4 0.5 1 h {P1 P1X VSS}}}
    {{XB12P pfet 10 0.5 2 h {P1B P1 VDD}} {XB12N nfet 8 0.5 1 h {P1B P1 VSS}}}
    {{XN2PA pfet 5 0.5 1 h {XN2X CKB VDD}} {XN2NA nfet 1 0.5 1 h {P2N CKB VSS}}}
    {{XN2PB pfet 5 0.5 1 h {P2N P1D XN2X}} {XN2NB nfet 1 0.5 1 h {P2N P1D VSS}}}
    {{XD20P pfet 1 1 1 h {D20 P2N VDD}} {XD20N nfet 1 1 1 h {D20 P2N VSS}}}
    {{XD21P pfet 1 1 1 h {D21 D20 VDD}} {XD21N nfet 1 1 1 h {D21 D20 VSS}}}
    {{XD22P pfet 1 1 1 h {D22 D21 VDD}} {XD22N nfet 1 1 1 h {D22 D21 VSS}}}
    {{XD23P pfet 1 1 1 h {P2D D22 VDD}} {XD23N nfet 1 1 1 h {P2D D22 VSS}}}
    {{XB20P pfet 2.5 0.5 1 h {P2X P2N VDD}} {XB20N nfet 1 0.5 1 h {P2X P2N VSS}}}
    {{XB21P pfet 10 0.5 1 h {P2 P2X VDD}} {XB21N nfet 4 0.5 1 h {P2 P2X VSS}}}
    {{XB22P pfet 10 0.5 2 h {P2B P2 VDD}} {XB22N nfet 8 0.5 1 h {P2B P2 VSS}}}
}

# Count the terminals of every net, the ports among them
set terminals [dict create]
foreach port $signal_ports {
    dict set terminals $port port.$port
}
proc midrail::count_terminals {spec} {
    global terminals
    lassign $spec name - - - - - nets
    foreach key {d g s} net $nets {
        dict lappend terminals $net $name.$key
    }
}
foreach {region kind specs} $row {
    foreach spec $specs {
        midrail::count_terminals $spec
    }
}
foreach column $logic {
    foreach spec $column {
        if {$spec ne ""} {
            midrail::count_terminals $spec
        }
    }
}

# Device geometry before placement
proc midrail::geometry {spec gate {guard 0}} {
    lassign $spec name type w l fingers
    return [lay::mos_cell $type $w $l $fingers -gate $gate -guard $guard]
}

# Every diffusion must lie within 15 um of a tap, and the rail stands above
# fingers of up to 25 um, so each device outside the deep n-well (which
# has its own p+ ring) gets a guard ring of its own
proc midrail::guard {kind} {
    return [expr {$kind eq "iso" ? 0 : "top"}]
}

# A key of a cell geometry, turned, with the cell's box corner at (x,y)
proc midrail::shifted {geometry key orient x y} {
    lassign [lay::xform $orient 0 0 [dict get $geometry bbox]] bx1 by1
    set rect [dict get $geometry $key]
    if {[llength $rect] == 2} {
        set rect [lindex $rect 1]
    }
    return [lay::xform $orient [expr {$x - $bx1}] [expr {$y - $by1}] $rect]
}

proc midrail::net_of {name key} {
    variable devices
    set nets [lindex [dict get $devices $name spec] 6]
    return [lindex $nets [lsearch {d g s} $key]]
}

# Put the tap rails above the tallest device
set tallest 0.0
foreach {region kind specs} $row {
    foreach spec $specs {
        lassign [dict get [midrail::geometry $spec bottom [midrail::guard $kind]] bbox] - y1 - y2
        set tallest [expr {max($tallest, $y2 - $y1)}]
    }
}
set rail_y1 [lay::snap [expr {$tallest + $rail_gap}]]
set rail_y2 [expr {$rail_y1 + 0.29}]
set well_top [expr {$rail_y2 + 0.4}]

# Place the array so that its lowest bus sits just above the row's wells
set array_y [lay::snap [expr {$well_top + 0.2}]]
lay::place_cell lull_midcap 0 0 $array_y
lassign [dict get $plan bbox] - - array_w array_h
set array_top [expr {$array_y + $array_h}]
set buses [dict create]
foreach {net rect} [dict get $plan ports] {
    lassign $rect x1 y1 x2 y2
    dict set buses $net [list $x1 [expr {$y1 + $array_y}] $x2 [expr {$y2 + $array_y}]]
}

puts "lull_midrail: placing the switch row"

# Spacing between the outer edges of neighbouring regions (um). N-wells of
# other nets keep 2.0 um, NMOS diffusion 0.45 um from an n-well, and other
# n-wells 4.5 um from the deep n-well, whose ring a VDD n-well may join.
proc midrail::region_gap {prev next} {
    if {$prev eq "vdd" && $next eq "iso" || $prev eq "iso" && $next eq "vdd"} {
        return -0.5
    }
    if {$prev eq "iso" || $next eq "iso"} {
        if {$prev eq "mid" || $next eq "mid"} {
            return 4.0
        }
        return 0.45
    }
    if {$prev in {mid vdd} && $next in {mid vdd}} {
        return 2.0
    }
    return 0.45
}

# Gap between device boxes; a wide terminal's pad reaches past its box
proc midrail::device_gap {prev spec} {
    if {[lindex $spec 7] == 1 || [lindex $prev 7] == 1} {
        return 1.6
    }
    return 1.2
}

set cursor 0.0
set prev_kind ""
set placed {}
set regions_drawn [dict create]
foreach {region kind specs} $row {
    if {$prev_kind ne ""} {
        set cursor [expr {$cursor + [midrail::region_gap $prev_kind $kind]}]
    }

    # Inset from the region edge to its first diffusion, or guard ring
    switch -- $kind {
        iso {set inset [expr {0.5 + [lay::isowell_margin] + 0.6}]}
        sub {set inset 0.0}
        default {set inset 0.33}
    }
    set x [expr {$cursor + $inset}]
    set guard [midrail::guard $kind]
    set outline [expr {$guard eq "0" ? "active" : "bbox"}]
    set extents {}
    set prev_spec {}
    foreach spec $specs {
        lassign $spec name type w l fingers orient nets wide
        set geometry [midrail::geometry $spec bottom $guard]

        # Set the first diffusion or ring at x, and later boxes a gap apart
        if {$prev_spec eq ""} {
            set edge [midrail::shifted $geometry $outline $orient 0 0]
            set bx [expr {$x - [lindex $edge 0]}]
            if {[info exists last_box_x2]} {
                set bx [expr {max($bx, $last_box_x2 + 1.2)}]
            }
        } else {
            set bx [expr {$x + [midrail::device_gap $prev_spec $spec]}]
        }

        # Move a device right until its wires up to the array clear the
        # exit tracks that they must pass
        set rising {}
        foreach key {d s} net [list [lindex $nets 0] [lindex $nets 2]] {
            if {$net in {CFA_B CFB_B VDD}} {
                lappend rising $key $net
            }
        }
        for {set tries 0} {$tries < 400} {incr tries} {
            set clear 1
            foreach {key net} $rising {
                lassign [midrail::shifted $geometry $key $orient $bx 0] sx1 - sx2 -
                set span [list [expr {$sx1 - 1.5}] [expr {$sx2 + 1.5}]]
                if {![lay::clear_of $span [dict get $in_way $net] $track_clearance]} {
                    set clear 0
                }
            }
            if {$clear} break
            set bx [expr {$bx + 0.5}]
        }
        if {!$clear} {
            error "lull_midrail: no room for the $net wire of $name"
        }

        set dev [lay::mos $name $type $w $l $fingers [lay::snap $bx] 0 -orient $orient -gate bottom -guard $guard]
        dict set dev spec $spec
        dict set dev region $region
        dict set dev kind $kind
        dict set midrail::devices $name $dev
        lappend placed $name
        lappend extents [dict get $dev $outline]
        set x [lindex [dict get $dev bbox] 2]
        set last_box_x2 $x
        set prev_spec $spec
    }

    # Draw the region's well and tap rail round its devices
    lassign [lindex $extents 0] ax1 ay1 ax2 ay2
    foreach extent $extents {
        lassign $extent a1 b1 a2 b2
        set ax1 [expr {min($ax1, $a1)}]
        set ax2 [expr {max($ax2, $a2)}]
    }
    switch -- $kind {
        iso {
            set margin [lay::isowell_margin]
            lassign [dict get $midrail::devices [lindex $specs 0 0] bbox] bx1 - bx2 by2
            foreach spec $specs {
                lassign [dict get $midrail::devices [lindex $spec 0] bbox] b1 - b2 b4
                set bx1 [expr {min($bx1, $b1)}]
                set bx2 [expr {max($bx2, $b2)}]
                set by2 [expr {max($by2, $b4)}]
            }
            set dnw [list [expr {$bx1 - $margin}] $iso_bottom [expr {$bx2 + $margin}] [expr {$by2 + $margin}]]
            set iso [lay::isowell $dnw]
            set outer [dict get $iso nwell]
            dict set regions_drawn $region [dict create kind iso box $outer iso $iso]
            set cursor [lindex $outer 2]
        }
        sub {
            set tap [lay::tap p [list $ax1 $rail_y1 $ax2 $rail_y2]]
            dict set regions_drawn $region [dict create kind sub box [list $ax1 0 $ax2 $rail_y2] rail $tap net VSS]
            set cursor $ax2
        }
        default {
            # The n-well reaches below the boxes, over the generator's own
            # device wells, which would otherwise stick out as narrow notches
            set well [list [expr {$ax1 - 0.33}] -0.2 [expr {$ax2 + 0.33}] $well_top]
            set drawn [lay::nwell $well top]
            if {$kind eq "vdd" && $prev_kind eq "iso"} {
                lay::rect nwell [list [expr {[lindex [dict get $regions_drawn iso box] 2] - 1.0}] -0.2 [lindex $well 0] $well_top]
            }
            dict set regions_drawn $region [dict create kind $kind box $well \
                    rail [dict get $drawn tap] net [dict get $rail_net $kind]]
            set cursor [lindex $well 2]
        }
    }

    # Strap the top of each guard ring up to the rail, in its middle, clear
    # of the rail's vias to the spines at the device's sides
    if {$guard ne "0"} {
        lassign [lindex [dict get $regions_drawn $region rail] 1] - - - ry2
        foreach spec $specs {
            lassign [lindex [dict get $midrail::devices [lindex $spec 0] b] 1] gx1 gy1 gx2
            set xm [expr {($gx1 + $gx2) / 2.0}]
            lay::rect m1 [list [expr {$xm - 0.25}] $gy1 [expr {$xm + 0.25}] $ry2]
        }
    }
    set prev_kind $kind
}

# Join the VDD n-well left of the deep n-well to its ring
set iso_box [dict get $regions_drawn iso box]
lassign [dict get $regions_drawn vddA box] - w2 w3 w4
lay::rect nwell [list $w3 $w2 [expr {[lindex $iso_box 0] + 1.0}] $w4]
puts "lull_midrail: switch row ends at x = $cursor"

puts "lull_midrail: placing the logic"

# Stack the tiers under the rail: PMOS boxes on one line, NMOS tops on one
# line, with their gate bars facing each other
set p_height 0.0
foreach column $logic {
    set pspec [lindex $column 0]
    if {$pspec ne ""} {
        lassign [dict get [midrail::geometry $pspec bottom] bbox] - y1 - y2
        set p_height [expr {max($p_height, $y2 - $y1)}]
    }
}
set p_bottom [lay::snap [expr {$rail_y1 - $rail_gap - $p_height}]]
set n_top [lay::snap [expr {$p_bottom - $tier_gap}]]

# Place the columns, each with its gate riser 0.6 um left of its devices
set logic_x1 [expr {$cursor + 2.0}]
set x [expr {$logic_x1 + 0.5}]
set columns_drawn {}
foreach column $logic {
    set entry [dict create]

    # Align the tiers on their drain side
    set width 0.0
    foreach tier {p n} spec $column {
        if {$spec eq ""} continue
        set side [expr {$tier eq "p" ? "bottom" : "top"}]
        lassign [dict get [midrail::geometry $spec $side] bbox] b1 - b3
        set width [expr {max($width, $b3 - $b1)}]
    }

    # Move the column right until its VDD wires clear the exit tracks
    for {set tries 0} {$tries < 400} {incr tries} {
        set left [expr {$x + 0.8}]
        set clear 1
        set places {}
        foreach tier {p n} spec $column {
            if {$spec eq ""} continue
            lassign $spec name type w l fingers orient nets
            set side [expr {$tier eq "p" ? "bottom" : "top"}]
            set geometry [midrail::geometry $spec $side]
            lassign [lay::xform $orient 0 0 [dict get $geometry bbox]] b1 b2 b3 b4
            set y [expr {$tier eq "p" ? $p_bottom : $n_top - ($b4 - $b2)}]
            set x_dev [lay::snap [expr {$orient eq "h" ? $left + $width - ($b3 - $b1) : $left}]]
            lappend places $tier $spec $side $x_dev $y
            foreach key {d s} net [list [lindex $nets 0] [lindex $nets 2]] {
                if {$net ne "VDD"} continue
                lassign [midrail::shifted $geometry $key $orient $x_dev $y] sx1 - sx2 -
                if {![lay::clear_of [list $sx1 $sx2] [dict get $in_way VDD] $track_clearance]} {
                    set clear 0
                }
            }
        }
        if {$clear} break
        set x [expr {$x + 0.5}]
    }
    if {!$clear} {
        error "lull_midrail: no room for the VDD wires of [string trim [join [lmap spec $column {lindex $spec 0}]]]"
    }

    set gate_x [expr {$x + 0.2}]
    dict set entry gate_x $gate_x
    set right $left
    foreach {tier spec side x_dev y} $places {
        lassign $spec name type w l fingers orient nets
        set dev [lay::mos $name $type $w $l $fingers $x_dev $y -orient $orient -gate $side]
        dict set dev spec $spec
        dict set dev kind [expr {$tier eq "p" ? "logicp" : "logicn"}]
        dict set midrail::devices $name $dev
        dict set entry $tier $name
        set right [expr {max($right, [lindex [dict get $dev bbox] 2])}]
    }
    lappend columns_drawn $entry
    set x [expr {$right + 0.5}]
}
set logic_x2 [expr {$x + 0.2}]
set row_right $logic_x2

# Draw the n-well over the PMOS tier, tapped along the rail
set logic_well [list $logic_x1 [expr {$p_bottom - 0.2}] $logic_x2 $well_top]
set logic_rail [dict get [lay::nwell $logic_well top] tap]

# Draw the p+ strip under the NMOS tier
set n_active_bottom 1e9
foreach entry $columns_drawn {
    if {[dict exists $entry n]} {
        lassign [dict get $midrail::devices [dict get $entry n] active] - a2
        set n_active_bottom [expr {min($n_active_bottom, $a2)}]
    }
}
set strip_y2 [lay::snap [expr {$n_active_bottom - 0.4}]]
set strip [list [expr {$logic_x1 + 0.5}] [expr {$strip_y2 - 0.29}] $logic_x2 $strip_y2]
set strip_rail [lay::tap p $strip]
set logic_pin_y [expr {[lindex $strip 1] - 0.5}]

puts "lull_midrail: terminals"

proc midrail::spine {dev key} {
    return [lindex [dict get $dev $key] 1]
}

proc midrail::spine_x {dev key} {
    lassign [spine $dev $key] x1 - x2 -
    return [expr {($x1 + $x2) / 2.0}]
}

proc midrail::add_pin {net x width ytop} {
    variable pins
    lappend pins [list $net [lay::snap $x] $width $ytop]
}

# Run metal2 from a spine up into a bus of the array. A wide wire starts
# above the device box, because inside it the spine's stripes of the other
# terminal reach close to the spine.
proc midrail::up {dev key net width} {
    global buses in_way track_clearance
    variable ups
    lassign [spine $dev $key] x1 y1 x2 y2
    set top [expr {[lindex [dict get $dev bbox] 3] + 0.2}]
    set cx [expr {($x1 + $x2) / 2.0}]
    set half [expr {max($width, $x2 - $x1) / 2.0}]
    lassign [dict get $buses $net] bx1 by1 bx2 by2
    if {$cx - $half < $bx1 || $cx + $half > $bx2} {
        error "lull_midrail: the $net wire of [dict get $dev inst] misses its bus"
    }
    set span [list [expr {$cx - $half}] [expr {$cx + $half}]]
    if {![lay::clear_of $span [dict get $in_way $net] $track_clearance]} {
        error "lull_midrail: the $net wire of [dict get $dev inst] crosses an exit track"
    }
    lay::spine_extend $dev $key $top
    set rect [list [expr {$cx - $half}] [expr {$top - 0.2}] [expr {$cx + $half}] [expr {$by2 - 0.2}]]
    lay::rect m2 $rect
    lappend ups [list $net $rect]
}

# Join close wires of one net, then put via2 where each wire meets its bus.
# Where a wire lies over an exit track of its own net, the array's via2
# already joins them, and a second set of vias would crowd those.
proc midrail::land_ups {} {
    global buses exits
    variable ups
    foreach a $ups {
        lassign $a anet arect
        lassign $arect a1 a2 a3 a4
        foreach b $ups {
            lassign $b bnet brect
            lassign $brect b1 b2 b3 b4
            if {$anet eq $bnet && $b1 > $a3 && $b1 - $a3 < 1.0} {
                lay::rect m2 [list $a3 [expr {max($a2, $b2)}] $b1 [expr {min($a4, $b4)}]]
            }
        }
    }
    foreach up $ups {
        lassign $up net rect
        lassign $rect x1 - x2 -
        lassign [dict get $buses $net] - by1 - by2
        set own {}
        foreach exit $exits {
            lassign $exit owner t1 t2
            if {$owner eq $net} {
                lappend own [list $t1 $t2]
            }
        }
        foreach piece [lay::cut_around [list $x1 $x2] $own 0.6 0.6] {
            lassign $piece p1 p2
            if {$p2 - $p1 >= 0.4} {
                lay::via_fill m2 m3 [list $p1 [expr {$by1 + 0.2}] $p2 [expr {$by2 - 0.2}]]
            }
        }
    }
}

# Via1 from a spine to a metal1 rail, lengthening the rail to reach a spine
# that sits past the end of its tap
proc midrail::to_rail {dev key rail} {
    lassign [lindex $rail 1] rx1 ry1 rx2 ry2
    set yc [expr {($ry1 + $ry2) / 2.0}]
    lassign [spine $dev $key] x1 y1 x2 y2
    if {$yc > $y2} {
        lay::spine_extend $dev $key [expr {$yc + 0.16}]
    } elseif {$yc < $y1} {
        lay::spine_extend $dev $key [expr {$yc - 0.16}]
    }
    set cx [expr {($x1 + $x2) / 2.0}]
    if {$cx > $rx2} {
        lay::rect m1 [list [expr {$rx2 - 0.2}] $ry1 $cx $ry2]
    } elseif {$cx < $rx1} {
        lay::rect m1 [list $cx $ry1 [expr {$rx1 + 0.2}] $ry2]
    }
    lay::via m1 m2 $cx $yc h
}

# Pin below a spine: a via stack to metal3, or for a wide terminal a 2 um
# metal2 pad filled with via2
proc midrail::down {dev key net ypin wide} {
    set cx [spine_x $dev $key]
    if {$wide} {
        lay::spine_extend $dev $key [expr {$ypin + 0.2}]
        set pad [list [expr {$cx - 1.0}] [expr {$ypin - 0.5}] [expr {$cx + 1.0}] [expr {$ypin + 0.3}]]
        lay::rect m2 $pad
        lay::via_fill m2 m3 $pad
        add_pin $net $cx 2.0 [lindex $pad 3]
    } else {
        lay::spine_extend $dev $key [expr {$ypin - 0.21}]
        set pad [lay::via m2 m3 $cx $ypin v]
        add_pin $net $cx 0.33 [lindex $pad 3]
    }
}

# Gate pin of a row device, from the middle of its gate bar. Between the
# spines of a single finger there is no room for the via's metal2, so
# there the bar runs on past the box on the given side (left or right),
# towards a neighbour of the same region.
proc midrail::gate_down {dev net ypin side} {
    lassign [lindex [dict get $dev gb] 1] x1 y1 x2 y2
    set cx [lay::snap [expr {($x1 + $x2) / 2.0}]]
    foreach key {d s} {
        lassign [spine $dev $key] sx1 - sx2 -
        if {$sx2 > $cx - 0.5 && $sx1 < $cx + 0.5} {
            lassign [dict get $dev bbox] bx1 - bx2 -
            if {$side eq "left"} {
                set cx [lay::snap [expr {$bx1 - 0.35}]]
                lay::rect m1 [list [expr {$cx - 0.115}] $y1 $x1 $y2]
            } else {
                set cx [lay::snap [expr {$bx2 + 0.35}]]
                lay::rect m1 [list $x2 $y1 [expr {$cx + 0.115}] $y2]
            }
            break
        }
    }
    lay::rect m1 [list [expr {$cx - 0.115}] [expr {$ypin - 0.1}] [expr {$cx + 0.115}] $y1]
    set pad [lay::via m1 m3 $cx $ypin v]
    add_pin $net $cx 0.33 [lindex $pad 3]
}

# Connect the switch row
set up_nets {VDD CFA_B CFB_B}
set iso [dict get $regions_drawn iso iso]
lassign [lindex [dict get $iso ptap] 1] pr1 pr2 pr3
set iso_ring_bottom [list m1 [list $pr1 $pr2 $pr3 [expr {$pr2 + 0.23}]]]
set prev_region ""
foreach name $placed {
    set dev [dict get $midrail::devices $name]
    set side [expr {[dict get $dev region] eq $prev_region ? "left" : "right"}]
    set prev_region [dict get $dev region]
    lassign [dict get $dev spec] - - - - - - nets wide
    if {$wide eq ""} {
        set wide 0
    }
    set region [dict get $regions_drawn [dict get $dev region]]
    foreach key {d s} net [list [lindex $nets 0] [lindex $nets 2]] {
        if {$net in $up_nets} {
            midrail::up $dev $key $net [expr {$wide ? 2.0 : 0}]
        } else {
            midrail::down $dev $key $net $pin_y $wide
        }
        if {[dict get $region kind] eq "iso"} {
            if {$net eq "MID"} {
                midrail::to_rail $dev $key $iso_ring_bottom
            }
        } elseif {$net eq [dict get $region net]} {
            midrail::to_rail $dev $key [dict get $region rail]
        }
    }
    midrail::gate_down $dev [lindex $nets 1] $pin_y $side
}

# Tie the n+ ring of the deep n-well up to VDD, at the free place nearest
# its middle
lassign [lindex [dict get $iso ntap] 1] nr1 - nr3 nr4
set ring_x ""
set middle [expr {($nr1 + $nr3) / 2.0}]
for {set step 0} {$step < ($nr3 - $nr1) / 2.0 - 1.0} {set step [expr {$step + 0.25}]} {
    foreach xt [list [expr {$middle - $step}] [expr {$middle + $step}]] {
        set span [list [expr {$xt - 0.5}] [expr {$xt + 0.5}]]
        if {$ring_x eq "" && [lay::clear_of $span [dict get $in_way VDD] $track_clearance]} {
            set ring_x [lay::snap $xt]
        }
    }
}
if {$ring_x eq ""} {
    error "lull_midrail: no room for the VDD tie of the deep n-well ring"
}
set ring_y [expr {$nr4 - 0.115}]
lay::via m1 m2 $ring_x $ring_y h
lassign [dict get $buses VDD] - vb1 - vb2
set ring_tie [list [expr {$ring_x - 0.5}] $ring_y [expr {$ring_x + 0.5}] [expr {$vb2 - 0.2}]]
lay::rect m2 $ring_tie
lappend midrail::ups [list VDD $ring_tie]

# Group the logic terminals that join in place: gates of a column, drains
# of a column on one line, facing spines of neighbouring columns
set terminal_ids {}
foreach entry $columns_drawn {
    foreach tier {p n} {
        if {[dict exists $entry $tier]} {
            foreach key {d g s} {
                lappend terminal_ids [dict get $entry $tier].$key
            }
        }
    }
}
set joined [lay::sets_create $terminal_ids]

# Find the drain connectors
set connectors {}
foreach entry $columns_drawn {
    if {![dict exists $entry p] || ![dict exists $entry n]} continue
    set p [dict get $entry p]
    set n [dict get $entry n]
    if {[midrail::net_of $p g] ne [midrail::net_of $n g]} {
        error "lull_midrail: the gates of $p and $n are on different nets"
    }
    set joined [lay::sets_join $joined $p.g $n.g]
    if {[midrail::net_of $p d] ne [midrail::net_of $n d]} continue
    lassign [midrail::spine [dict get $midrail::devices $p] d] a1 - a2 -
    lassign [midrail::spine [dict get $midrail::devices $n] d] b1 - b2 -
    if {min($a2, $b2) - max($a1, $b1) >= 0.3} {
        set joined [lay::sets_join $joined $p.d $n.d]
        lappend connectors $p $n [list [expr {max($a1, $b1)}] [expr {min($a2, $b2)}]]
    }
}

# Find the bridges
set bridges {}
foreach tier {p n} {
    set prev ""
    foreach entry $columns_drawn {
        if {![dict exists $entry $tier]} {
            set prev ""
            continue
        }
        set name [dict get $entry $tier]
        if {$prev ne ""} {
            set left_dev [dict get $midrail::devices $prev]
            set right_dev [dict get $midrail::devices $name]
            set left_key [expr {[midrail::spine_x $left_dev d] > [midrail::spine_x $left_dev s] ? "d" : "s"}]
            set right_key [expr {[midrail::spine_x $right_dev d] < [midrail::spine_x $right_dev s] ? "d" : "s"}]
            set net [midrail::net_of $prev $left_key]
            if {$net eq [midrail::net_of $name $right_key] && $net ni {VDD VSS}} {
                set joined [lay::sets_join $joined $prev.$left_key $name.$right_key]
                lappend bridges $tier $prev $left_key $name $right_key
            }
        }
        set prev $name
    }
}

# Find the jumpers: an output whose only load is the gate of the next
# column joins its riser across the gap between the tiers, off the channel
set jumpers {}
set previous ""
foreach entry $columns_drawn {
    if {$previous ne "" && [dict exists $previous p] && [dict exists $previous n]} {
        set p [dict get $previous p]
        set net [midrail::net_of $p d]
        set next [expr {[dict exists $entry n] ? [dict get $entry n] : [dict get $entry p]}]
        set gate_group [lay::sets_find $joined $next.g]
        set drain_group [lay::sets_find $joined $p.d]
        set size [expr {[llength [lay::sets_members $joined $next.g]]
                + [llength [lay::sets_members $joined $p.d]]}]
        lassign [midrail::spine [dict get $midrail::devices $p] d] dx1 - dx2 -
        if {$net eq [midrail::net_of $next g] && $drain_group ne $gate_group
                && [llength [dict get $terminals $net]] == $size
                && $dx1 > [midrail::spine_x [dict get $midrail::devices $p] s]} {
            set joined [lay::sets_join $joined $p.d $next.g]
            lappend jumpers $dx1 [dict get $entry gate_x]
        }
    }
    set previous $entry
}

# Draw the connectors, bridges and jumpers
foreach {x1 gate_x} $jumpers {
    set y [expr {$n_top + 0.6}]
    lay::rect m2 [list $x1 [expr {$y - 0.15}] [expr {$gate_x + 0.13}] [expr {$y + 0.15}]]
    lay::via m1 m2 $gate_x $y v
}
foreach {p n span} $connectors {
    lassign $span x1 x2
    set y2 [lindex [midrail::spine [dict get $midrail::devices $p] d] 1]
    set y1 [lindex [midrail::spine [dict get $midrail::devices $n] d] 3]
    lay::rect m2 [list $x1 $y1 $x2 $y2]
}
foreach {tier a akey b bkey} $bridges {
    set adev [dict get $midrail::devices $a]
    set bdev [dict get $midrail::devices $b]
    if {$tier eq "p"} {
        set y2 [expr {$p_bottom - 0.15}]
    } else {
        set y2 [expr {[lindex $strip 3] + 0.05}]
    }
    set y1 [expr {$y2 - 0.3}]
    foreach dev [list $adev $bdev] key [list $akey $bkey] {
        lassign [midrail::spine $dev $key] - sy1 - sy2
        if {$y1 < $sy1} {lay::spine_extend $dev $key $y1}
        if {$y2 > $sy2} {lay::spine_extend $dev $key $y2}
    }
    lay::rect m2 [list [lindex [midrail::spine $adev $akey] 0] $y1 [lindex [midrail::spine $bdev $bkey] 2] $y2]
}

# Run both gate bars of a column left to a metal1 riser with its via stack
foreach entry $columns_drawn {
    set gate_x [dict get $entry gate_x]
    set levels {}
    foreach tier {p n} key {gb g} {
        if {![dict exists $entry $tier]} continue
        set name [dict get $entry $tier]
        lassign [lindex [dict get $midrail::devices $name $key] 1] x1 y1 x2 y2
        lay::rect m1 [list [expr {$gate_x - 0.115}] $y1 $x1 $y2]
        lappend levels [expr {($y1 + $y2) / 2.0}]
        set net [midrail::net_of $name g]
    }
    set low [tcl::mathfunc::min {*}$levels]
    set high [tcl::mathfunc::max {*}$levels]
    lay::rect m1 [list [expr {$gate_x - 0.115}] [expr {$low - 0.115}] [expr {$gate_x + 0.115}] [expr {$high + 0.115}]]
    set size [llength [lay::sets_members $joined $name.g]]
    if {[llength [dict get $terminals $net]] > $size} {
        set pad [lay::via m1 m3 $gate_x $low v]
        midrail::add_pin $net $gate_x 0.33 [lindex $pad 3]
    }
}

# Tie the logic supplies to the rail and the strip
foreach entry $columns_drawn {
    foreach tier {p n} {
        if {![dict exists $entry $tier]} continue
        set name [dict get $entry $tier]
        set dev [dict get $midrail::devices $name]
        foreach key {d s} {
            set net [midrail::net_of $name $key]
            if {$net eq "VDD"} {
                midrail::to_rail $dev $key $logic_rail
                midrail::up $dev $key VDD 0
            } elseif {$net eq "VSS"} {
                midrail::to_rail $dev $key $strip_rail
            }
        }
    }
}

# Give a pin to every group whose net reaches beyond it: from an NMOS spine
# under the strip, or else a drop from a PMOS spine over the NMOS tier
dict for {root members} [lay::sets_groups $joined] {
    lassign [split [lindex $members 0] .] name key
    set net [midrail::net_of $name $key]
    if {$net in {VDD VSS} || $key eq "g"} continue
    if {[llength [dict get $terminals $net]] == [llength $members]} continue
    set chosen ""
    foreach member $members {
        lassign [split $member .] member_name member_key
        if {$member_key ne "g" && [dict get $midrail::devices $member_name kind] eq "logicn"} {
            set chosen $member
            break
        }
    }
    if {$chosen ne ""} {
        lassign [split $chosen .] member_name member_key
        midrail::down [dict get $midrail::devices $member_name] $member_key $net $logic_pin_y 0
        continue
    }
    foreach member $members {
        lassign [split $member .] member_name member_key
        if {$member_key eq "g"} continue
        set dev [dict get $midrail::devices $member_name]
        set y [expr {$p_bottom - 0.45}]
        lay::spine_extend $dev $member_key [expr {$y - 0.21}]
        set pad [lay::via m2 m3 [midrail::spine_x $dev $member_key] $y v]
        midrail::add_pin $net [midrail::spine_x $dev $member_key] 0.33 [lindex $pad 3]
        break
    }
}

# First x from x1 towards x2, in steps of 0.05 um, that keeps need from
# every pin and has no metal2 within 0.35 um at y, where a via stack will go
proc midrail::free_x {x1 x2 need y} {
    variable pins
    set step [expr {$x2 >= $x1 ? 0.05 : -0.05}]
    for {set x $x1} {($x - $x2) * $step <= 1e-9} {set x [expr {$x + $step}]} {
        set free 1
        foreach pin $pins {
            lassign $pin - px width
            if {abs($px - $x) < $need + max($width, 0.39) / 2.0} {
                set free 0
                break
            }
        }
        for {set probe -0.35} {$free && $probe <= 0.35} {set probe [expr {$probe + 0.05}]} {
            if {[lay::has metal2 [expr {$x + $probe}] $y]} {
                set free 0
            }
        }
        if {$free} {
            return $x
        }
    }
    error "lull_midrail: no free pin place from $x1 to $x2"
}

# Tie the p+ strip down to the VSS strap near both ends of the block
set strip_y [expr {([lindex $strip 1] + [lindex $strip 3]) / 2.0}]
set left_tie [midrail::free_x [expr {[lindex $strip 0] + 0.4}] [lindex $strip 2] 0.5 $strip_y]
set right_tie [midrail::free_x [expr {[lindex $strip 2] - 0.4}] [expr {[lindex $strip 2] - 20.0}] 0.5 $strip_y]
foreach xt [list $left_tie $right_tie] {
    set pad [lay::via m1 m3 $xt $strip_y h]
    midrail::add_pin VSS $xt 0.39 [lindex $pad 3]
}

# Tie the substrate rails of the row up to the array's VSS bus, between
# the exit tracks of the other buses
lassign [dict get $buses VSS] - sb1 - sb2
foreach region {subA subB} {
    lassign [lindex [dict get $regions_drawn $region rail] 1] rx1 ry1 rx2 ry2
    for {set xt [expr {$rx1 + 0.5}]} {$xt < $rx2 - 0.5} {set xt [expr {$xt + 0.25}]} {
        set span [list [expr {$xt - 0.5}] [expr {$xt + 0.5}]]
        if {![lay::clear_of $span [dict get $in_way VSS] $track_clearance]} continue
        set wires [lmap up $midrail::ups {
            lassign [lindex $up 1] u1 - u2 -
            list $u1 $u2
        }]
        if {![lay::clear_of $span $wires 0.5]} continue
        lay::via m1 m2 $xt [expr {($ry1 + $ry2) / 2.0}] h
        set tie [list [expr {$xt - 0.5}] $ry1 [expr {$xt + 0.5}] [expr {$sb2 - 0.2}]]
        lay::rect m2 $tie
        lappend midrail::ups [list VSS $tie]
        puts "lull_midrail: $region tied to the VSS bus at x = [lay::snap $xt]"
        break
    }
}
midrail::land_ups

# Check that pins of different nets keep their metal3 apart
set crowded [lay::crowded_pins $midrail::pins 0.3 0.39]
if {[llength $crowded]} {
    error "lull_midrail: pins too close: [join $crowded {; }]"
}
puts "lull_midrail: [llength $midrail::pins] pins"

puts "lull_midrail: channel"

# Collect the routed nets, with stubs for the signal ports at the end
set strap_nets {CFA_T CFB_T MID VSS}
set port_x [expr {$row_right + 1.0}]
set channel [dict create]
foreach port $signal_ports {
    dict set channel $port [list [list $port $port_x 0.33 {}]]
}
set lowest 1e9
foreach pin $midrail::pins {
    lassign $pin net x width ytop
    set lowest [expr {min($lowest, $ytop)}]
    if {$net ni $strap_nets} {
        dict lappend channel $net $pin
    }
}
set channel_top [expr {$lowest - 1.0}]

# Pack the nets onto metal4 tracks from the left
set spans {}
dict for {net pins} $channel {
    if {[llength $pins] < 2} {
        error "lull_midrail: the routed net $net has only one pin"
    }
    set xs [lmap pin $pins {lindex $pin 1}]
    lappend spans [list $net [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] 0.3 0]
}
set packing [lay::pack_tracks $spans 1.0]
set track_widths [dict get $packing widths]
set assigned [dict get $packing track]

# Stack the tracks down from the top of the channel. The phase nets swing
# the full supply along most of the row, so a track that carries one keeps
# a wider gap to its neighbours.
set busy_nets {P1 P2 P1B P2B}
set busy_tracks {}
dict for {net k} $assigned {
    if {$net in $busy_nets} {
        lappend busy_tracks $k
    }
}
lassign [lay::stack_tracks $channel_top $track_widths $busy_tracks 0.37 1.0 0.33] track_y y
set y [expr {$y - 0.37}]
set channel_bottom [expr {$y - 0.3}]
puts "lull_midrail: [llength $track_widths] tracks for [dict size $channel] nets"

# Draw the tracks and the metal3 risers onto them
dict for {net pins} $channel {
    set k [dict get $assigned $net]
    set yt [lindex $track_y $k]
    set half [expr {[lindex $track_widths $k] / 2.0}]
    set xs [lmap pin $pins {lindex $pin 1}]
    set x1 [tcl::mathfunc::min {*}$xs]
    set x2 [tcl::mathfunc::max {*}$xs]
    lay::rect m4 [list [expr {$x1 - 0.3}] [expr {$yt - $half}] [expr {$x2 + 0.3}] [expr {$yt + $half}]]
    foreach pin $pins {
        lassign $pin - x - ytop
        if {$ytop eq ""} continue
        lay::rect m3 [list [expr {$x - 0.15}] [expr {$yt - 0.1}] [expr {$x + 0.15}] $ytop]
        lay::via m3 m4 $x $yt h
    }
    dict set track_of $net $yt
}

# Name the gate nets on their tracks, for probes on the extracted netlist
foreach net {GA1A GA2A GB1A GB2A GA1B GA2B GB1B GB2B} {
    set pins [dict get $channel $net]
    set xs [lmap pin $pins {lindex $pin 1}]
    set xm [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
    set yt [dict get $track_of $net]
    lay::net_label $net m4 [list [expr {$xm - 0.15}] [expr {$yt - 0.15}] [expr {$xm + 0.15}] [expr {$yt + 0.15}]]
}

puts "lull_midrail: straps"

# Lay the CF_T and MID straps under the channel, and the side wires that
# bring the top buses down to them: MID and CFA_T on the left, CFB_T on
# the right
set cft_y2 [lay::snap $channel_bottom]
set cft_y1 [expr {$cft_y2 - $strap}]
set mid_y2 [expr {$cft_y1 - 0.8}]
set mid_y1 [expr {$mid_y2 - $strap}]
set cfa_x2 [expr {-$side_gap}]
set cfa_x1 [expr {$cfa_x2 - $strap}]
set mid_x2 [expr {$cfa_x1 - $side_gap}]
set mid_x1 [expr {$mid_x2 - $strap}]
set cfb_x1 [expr {max($array_w, $port_x + 1.0) + $side_gap}]
set cfb_x2 [expr {$cfb_x1 + $strap}]

# Split the CF_T strap between the two SB1 drains
set split [expr {([midrail::spine_x [dict get $midrail::devices SB1A] d] \
        + [midrail::spine_x [dict get $midrail::devices SB1B] d]) / 2.0}]
set strap_rects [dict create \
    CFA_T [list $cfa_x1 $cft_y1 [expr {$split - 0.5}] $cft_y2] \
    CFB_T [list [expr {$split + 0.5}] $cft_y1 $cfb_x2 $cft_y2] \
    MID [list $mid_x1 $mid_y1 [expr {$port_x + 0.5}] $mid_y2]]
dict for {net rect} $strap_rects {
    lay::rect m4 $rect
}

# Metal3 and metal4 together; via3 stays off the array, which has its own
proc midrail::thick {rect} {
    global array_w
    lay::rect m3 $rect
    lay::rect m4 $rect
    lassign $rect x1 y1 x2 y2
    set x1 [expr {$x1 < 0 ? $x1 : max($x1, $array_w + 0.5)}]
    set x2 [expr {$x2 > $array_w ? $x2 : min($x2, -0.5)}]
    if {$x2 - $x1 >= 0.8} {
        lay::via_fill m3 m4 [list [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]]
    }
}
lassign [dict get $buses MID] - mb1 - mb2
lassign [dict get $buses CFA_T] - ab1 - ab2
lassign [dict get $buses CFB_T] - bb1 - bb2
midrail::thick [list $mid_x1 $mid_y1 $mid_x2 $mb2]
midrail::thick [list $mid_x2 $mb1 0.5 $mb2]
midrail::thick [list $cfa_x1 $cft_y1 $cfa_x2 $ab2]
midrail::thick [list $cfa_x2 $ab1 0.5 $ab2]
midrail::thick [list $cfb_x1 $cft_y1 $cfb_x2 $bb2]
midrail::thick [list [expr {$array_w - 0.5}] $bb1 $cfb_x1 $bb2]

# Carry the VDD bus on past the array over the logic
if {$row_right > $array_w} {
    lay::rect m3 [list [expr {$array_w - 0.5}] $vb1 [expr {$port_x - 0.5}] $vb2]
}

# Draw the guard ring round everything, with a VSS strap over its bottom
puts "lull_midrail: guard ring"
set ring [lay::guard_ring [list $mid_x1 [expr {$mid_y1 - 0.5}] $cfb_x2 $array_top] -space 1.0 -width 1.0]
lassign [dict get $ring outer] gx1 gy1 gx2 gy2
lay::via_fill m1 m4 [list [expr {$gx1 + 0.3}] [expr {$gy1 + 0.1}] [expr {$gx2 - 0.3}] [expr {$gy1 + 0.9}]]
set vss_strap [list $gx1 $gy1 $gx2 [expr {$gy1 + 2.0}]]
lay::rect m4 $vss_strap
dict set strap_rects VSS $vss_strap

# Join the array's VSS bus to the strap on metal5, over the lower buses
# and the row, at both ends and in the middle
foreach xt [list 5.0 [expr {$array_w / 2.0}] [expr {$array_w - 5.0}]] {
    lay::rect m5 [list [expr {$xt - 1.5}] $gy1 [expr {$xt + 1.5}] [expr {$sb1 + 1.8}]]
    lay::via_fill m4 m5 [list [expr {$xt - 1.4}] [expr {$sb1 + 0.2}] [expr {$xt + 1.4}] [expr {$sb1 + 1.65}]]
    lay::via_fill m4 m5 [list [expr {$xt - 1.4}] [expr {$gy1 + 0.25}] [expr {$xt + 1.4}] [expr {$gy1 + 1.75}]]
}

# Drop the strap pins
foreach pin $midrail::pins {
    lassign $pin net x width ytop
    if {$net ni $strap_nets} continue
    lassign [dict get $strap_rects $net] sx1 sy1 sx2 sy2
    if {$x < $sx1 || $x > $sx2} {
        error "lull_midrail: the $net pin at x = $x misses its strap"
    }
    set wire [expr {max($width, 0.3)}]
    lay::rect m3 [list [expr {$x - $wire / 2.0}] [expr {$sy1 + 0.2}] [expr {$x + $wire / 2.0}] $ytop]
    if {$wire >= 0.8} {
        lay::via_fill m3 m4 [list [expr {$x - $wire / 2.0}] [expr {$sy1 + 0.25}] [expr {$x + $wire / 2.0}] [expr {$sy2 - 0.25}]]
    } else {
        lay::via m3 m4 $x [expr {($sy1 + $sy2) / 2.0}] v
    }
}

# Label the ports; the guard ring carries VSS
lay::pin VDD m3 [list 1.0 $vb1 4.0 $vb2] power
lay::pin MID m4 [list $mid_x1 $mid_y1 [expr {$mid_x1 + 4.0}] $mid_y2] power
foreach port $signal_ports {
    set yt [dict get $track_of $port]
    lay::pin $port m4 [list [expr {$port_x - 0.3}] [expr {$yt - 0.15}] [expr {$port_x + 0.3}] [expr {$yt + 0.15}]] signal
}

puts "lull_midrail: writing"
set gds [lay::write $cell]
select top cell
lassign [lay::boxum] cx1 cy1 cx2 cy2
puts [format "lull_midrail: %.2f x %.2f um, %.0f um2, written to %s" \
        [expr {$cx2 - $cx1}] [expr {$cy2 - $cy1}] [expr {($cx2 - $cx1) * ($cy2 - $cy1)}] $gds]
quit -noprompt
