# lull_devtest layout

set libdir [file join [file dirname [info script]] lib]
foreach part {route devices dnwell} {
    source [file join $libdir $part.tcl]
}
set cell lull_devtest
puts "lull_devtest: drawing"
cellname create $cell
load $cell

# Device rows, NMOS in the isolated p-well and PMOS in the VDD n-well above
set dnw_x1 0.0
set dnw_y1 0.0
set inset [lay::isowell_margin]
set nmos_specs {XN1 2 1 XN2 5 2 XNS 6.25 16}
set pmos_specs {XP1 2 1 XP2 5 2 XPS 12.5 16}

# Give each column one NMOS and the PMOS above it, with room on the left
# for the gate landings
set reach 1.0
set row_width 0.0
set row_height 0.0
foreach {name w nf} $nmos_specs {pname pw pnf} $pmos_specs {
    lassign [dict get [lay::mos_cell nfet $w 0.5 $nf] bbox] x1 y1 x2 y2
    lassign [dict get [lay::mos_cell pfet $pw 0.5 $pnf] bbox] px1 py1 px2 py2
    set colw($name) [expr {max($x2 - $x1, $px2 - $px1)}]
    set row_width [expr {$row_width + $reach + $colw($name)}]
    set row_height [expr {max($row_height, $y2 - $y1)}]
}

puts "lull_devtest: placing devices"

# Size the deep n-well around the NMOS row
set dnw [list $dnw_x1 $dnw_y1 \
    [lay::snap [expr {$dnw_x1 + 2 * $inset + $row_width}]] \
    [lay::snap [expr {$dnw_y1 + 2 * $inset + $row_height}]]]
set iso [lay::isowell $dnw]
lassign [dict get $iso inside] in_x1 in_y1 in_x2 in_y2

# Place the NMOS along the top of the well
set x [expr {$in_x1 + $reach}]
foreach {name w nf} $nmos_specs {
    lassign [dict get [lay::mos_cell nfet $w 0.5 $nf] bbox] x1 y1 x2 y2
    set dev($name) [lay::mos $name nfet $w 0.5 $nf $x [expr {$in_y2 - ($y2 - $y1)}]]
    set x [expr {$x + $colw($name) + $reach}]
}

# Place the PMOS above, left edges on those of the NMOS below
set prow_y [expr {[lindex $dnw 3] + 0.9}]
set prow_top $prow_y
foreach {name w nf} $pmos_specs {nname - -} $nmos_specs {
    set dev($name) [lay::mos $name pfet $w 0.5 $nf [lindex [dict get $dev($nname) bbox] 0] $prow_y]
    set prow_top [expr {max($prow_top, [lindex [dict get $dev($name) bbox] 3])}]
}
set prow_right [lindex [dict get $dev(XPS) bbox] 2]

# Cover the PMOS with the VDD n-well, joined to the ring of the deep n-well
# and tapped along its top
set vdd_well [list [expr {[lindex $dnw 0] - 0.5}] [expr {[lindex $dnw 3] - 1.1}] \
    [expr {max([lindex $dnw 2] + 0.5, $prow_right + 0.6)}] [expr {$prow_top + 0.96}]]
set vdd_top [dict get [lay::nwell $vdd_well top] tap]

# Find the ring rails
lassign [lindex [dict get $iso ptap] 1] pr_x1 pr_y1 pr_x2 pr_y2
lassign [lindex [dict get $iso ntap] 1] nr_x1 nr_y1 nr_x2 nr_y2
set mid_rail_y [expr {$pr_y2 - 0.115}]
set vdd_rail_y [expr {$nr_y2 - 0.115}]

# Tie the NMOS sources up to the p+ ring (MID), and the PMOS sources down
# to the n+ ring and up to the top tap (VDD)
foreach name {XN1 XN2 XNS} {
    lay::spine_extend $dev($name) s [expr {$mid_rail_y + 0.16}]
    lay::spine_via $dev($name) s m1 $mid_rail_y
}
foreach name {XP1 XP2 XPS} {
    lay::spine_extend $dev($name) s [expr {$vdd_rail_y - 0.16}]
    lay::spine_via $dev($name) s m1 $vdd_rail_y
    set top_y [lindex [lay::center [lindex $vdd_top 1]] 1]
    lay::spine_extend $dev($name) s [expr {$top_y + 0.16}]
    lay::spine_via $dev($name) s m1 $top_y
}

puts "lull_devtest: routing"

# Route each stage's drains up a metal3 column at the drain spines, then
# across to the gates of the next stage
proc drain_column {nmos pmos} {
    set bottom [lay::spine_via $nmos d m3]
    set top [lay::spine_via $pmos d m3]
    lassign [lay::center $bottom] xb yb
    lassign [lay::center $top] xt yt
    return [list $xb $yb $xt $yt]
}
proc gate_column {nmos pmos} {
    set bottom [lay::gate_via $nmos g left m3]
    set top [lay::gate_via $pmos gb left m3]
    lassign [lay::center $bottom] xb yb
    lassign [lay::center $top] xt yt
    lay::path m3 0.3 [list $xb $yb $xb $yt $xt $yt]
    return [list $xb $yb $xt $yt]
}
set cross_y [expr {([lindex $dnw 3] + $prow_y) / 2.0}]

set in_col [gate_column $dev(XN1) $dev(XP1)]
set a_col [drain_column $dev(XN1) $dev(XP1)]
set a_gate [gate_column $dev(XN2) $dev(XP2)]
set g_col [drain_column $dev(XN2) $dev(XP2)]
set g_gate [gate_column $dev(XNS) $dev(XPS)]
set out_col [drain_column $dev(XNS) $dev(XPS)]
foreach {column gates} [list $a_col $a_gate $g_col $g_gate $out_col {}] {
    lassign $column xb yb xt yt
    lay::path m3 0.3 [list $xb $yb $xb $cross_y $xt $cross_y $xt $yt]
    if {$gates ne ""} {
        lay::path m3 0.3 [list $xb $cross_y [lindex $gates 0] $cross_y]
    }
}

# Place the PMOS with its n-well at MID right of the deep n-well, mirrored
# so that its source faces the well
set mid_x [expr {[lindex $dnw 2] + [dict get $lay::dnwell_rules nwell_space] + 0.1}]
lassign [dict get [lay::mos_cell pfet 5 0.5 2] bbox] x1 y1 x2 y2
set mid_top [expr {[lindex $vdd_well 1] - 2.1}]
set dev(XPM) [lay::mos XPM pfet 5 0.5 2 [expr {$mid_x + 0.9}] [expr {$mid_top - 0.4 - ($y2 - $y1)}] -orient h]
lassign [dict get $dev(XPM) bbox] mx1 my1 mx2 my2
set mid_well [list $mid_x [expr {$my1 - 0.96}] [expr {$mx2 + 0.6}] $mid_top]
set mid_tap [dict get [lay::nwell $mid_well bottom] tap]

# Tie the XPM source and tap to the p+ ring on metal2
set tap_y [lindex [lay::center [lindex $mid_tap 1]] 1]
lassign [lindex [dict get $dev(XPM) s] 1] sx1 sy1 sx2 sy2
lay::spine_extend $dev(XPM) s [expr {$tap_y - 0.16}]
lay::spine_via $dev(XPM) s m1 $tap_y
set link_y [expr {max($sy1 + 0.3, $pr_y1 + 0.5)}]
if {$link_y > min($sy2 - 0.3, $pr_y2 - 0.5)} {
    error "lull_devtest: the XPM source spine and the p+ ring do not overlap in y"
}
set ring_x [expr {$pr_x2 - 0.115}]
lay::wire m2 $ring_x $link_y [expr {($sx1 + $sx2) / 2.0}] $link_y 0.4
lay::via m1 m2 $ring_x $link_y v

# Surround everything with the substrate ring (VSS)
set core [lay::union [lay::union $vdd_well $mid_well] [dict get $iso nwell]]
set vss_ring [lay::tap_ring p [lay::grow $core 1.2]]

# Label the ports
set rail_w 0.23
lassign [lindex $vdd_top 1] tx1 ty1 tx2 ty2
lay::pin VDD m1 [list $tx1 $ty1 [expr {$tx1 + 1.0}] $ty2] power
lay::pin MID m1 [list $pr_x1 [expr {$pr_y2 - $rail_w}] [expr {$pr_x1 + 1.0}] $pr_y2] power
lassign [lindex $vss_ring 1] vx1 vy1 vx2 vy2
lay::pin VSS m1 [list $vx1 $vy1 [expr {$vx1 + 1.0}] [expr {$vy1 + $rail_w}]] ground
foreach {port column} [list IN $in_col OUT $out_col] {
    lassign $column xb yb xt yt
    lay::pin $port m3 [list [expr {$xb - 0.15}] [expr {$cross_y - 0.6}] [expr {$xb + 0.15}] $cross_y]
}
lay::pin BOT m2 [lindex [dict get $dev(XPM) d] 1]
lay::pin GB m1 [lindex [dict get $dev(XPM) g] 1]

puts "lull_devtest: writing"
set gds [lay::write $cell]
select top cell
puts "lull_devtest: [lay::boxum] um, written to $gds"
quit -noprompt
