# Exit tracks, pin spacing and channel tracks

if {[info commands ::lay::snap] eq ""} {
    source [file join [file dirname [info script]] route.tcl]
}

# Check that every value is a number, and at least least when that is given
proc lay::numbers {caller what values {least ""}} {
    foreach value $values {
        if {![string is double -strict $value]} {
            error "$caller: $what {$values} is not a list of numbers"
        }
        if {$least ne "" && $value < $least} {
            error "$caller: $what $value is below $least"
        }
    }
}

# Check an interval {x1 x2} with x1 <= x2
proc lay::interval {caller what interval} {
    if {[llength $interval] != 2} {
        error "$caller: $what {$interval} is not {x1 x2}"
    }
    numbers $caller $what $interval
    lassign $interval x1 x2
    if {$x1 > $x2} {
        error "$caller: $what {$interval} runs from right to left"
    }
}

# Pieces {x1 x2} of a wire's span that remain once every track {t1 t2}
# closer to it than test is cut out, widened by cut on each side. The
# array's buses test against the bare track and cut 0.3 um wide of it, and
# the top cell's wires test and cut 0.6 um wide.
proc lay::cut_around {span tracks test cut} {
    interval lay::cut_around span $span
    foreach track $tracks {
        interval lay::cut_around track $track
    }
    numbers lay::cut_around distance [list $test $cut] 0

    set pieces [list $span]
    foreach track $tracks {
        lassign $track t1 t2
        set kept {}
        foreach piece $pieces {
            lassign $piece p1 p2
            if {$p2 <= $t1 - $test || $p1 >= $t2 + $test} {
                lappend kept $piece
                continue
            }
            if {$t1 - $cut > $p1} {lappend kept [list $p1 [expr {$t1 - $cut}]]}
            if {$t2 + $cut < $p2} {lappend kept [list [expr {$t2 + $cut}] $p2]}
        }
        set pieces $kept
    }
    return $pieces
}

# 1 if a span keeps at least margin from every track, which is when cutting
# it around them leaves it whole
proc lay::clear_of {span tracks margin} {
    set pieces [cut_around $span $tracks $margin $margin]
    lassign $span x1 x2
    return [expr {[llength $pieces] == 1 && [lindex $pieces 0 0] == $x1
            && [lindex $pieces 0 1] == $x2}]
}

# Exit tracks {x1 x2} that a wire rising to the bus of net must pass, which
# are those of the other nets whose buses lie between the wire and its own.
# Each exit is {net x1 x2}, and order lists the buses from the wire's side.
proc lay::tracks_in_way {net exits order} {
    set level [lsearch -exact $order $net]
    if {$level < 0} {
        error "lay::tracks_in_way: $net has no bus in {$order}"
    }
    set tracks {}
    foreach exit $exits {
        if {[llength $exit] != 3} {
            error "lay::tracks_in_way: exit {$exit} is not {net x1 x2}"
        }
        lassign $exit owner x1 x2
        interval lay::tracks_in_way "exit of $owner" [list $x1 $x2]
        set owner_level [lsearch -exact $order $owner]
        if {$owner_level < 0} {
            error "lay::tracks_in_way: the exit of $owner has no bus in {$order}"
        }
        if {$owner eq $net || $owner_level > $level} continue
        lappend tracks [list $x1 $x2]
    }
    return $tracks
}

# Pairs of pins {net x width ...} of different nets whose metal3 comes
# closer than space, each pin taken at least least wide
proc lay::crowded_pins {pins space least} {
    numbers lay::crowded_pins spacing [list $space $least] 0
    foreach pin $pins {
        lassign $pin net x width
        if {$net eq "" || [llength $pin] < 3} {
            error "lay::crowded_pins: pin {$pin} is not {net x width ...}"
        }
        numbers lay::crowded_pins "place of the $net pin" [list $x]
        numbers lay::crowded_pins "width of the $net pin" [list $width] 0
    }

    set crowded {}
    set count [llength $pins]
    for {set i 0} {$i < $count} {incr i} {
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            set a [lindex $pins $i]
            set b [lindex $pins $j]
            if {[lindex $b 1] < [lindex $a 1]} {
                lassign [list $b $a] a b
            }
            lassign $a anet ax aw
            lassign $b bnet bx bw
            if {$anet eq $bnet} continue
            set need [expr {max($aw, $least) / 2.0 + max($bw, $least) / 2.0 + $space}]
            if {$bx - $ax < $need - 1e-6} {
                lappend crowded "$anet at $ax and $bnet at $bx"
            }
        }
    }
    return $crowded
}

# Pack spans {net x1 x2 width wide} onto tracks from the left, gap apart
# along a track. A track holds spans of one width, and a wide span gets a
# track of its own. Returns the width of each track and the track of each
# net.
proc lay::pack_tracks {spans gap} {
    numbers lay::pack_tracks gap [list $gap] 0
    set nets {}
    foreach span $spans {
        if {[llength $span] != 5} {
            error "lay::pack_tracks: span {$span} is not {net x1 x2 width wide}"
        }
        lassign $span net x1 x2 width wide
        if {$net in $nets} {
            error "lay::pack_tracks: $net has two spans"
        }
        lappend nets $net
        interval lay::pack_tracks "span of $net" [list $x1 $x2]
        numbers lay::pack_tracks "width of $net" [list $width]
        if {$width <= 0} {
            error "lay::pack_tracks: width of $net is $width"
        }
        if {$wide ni {0 1}} {
            error "lay::pack_tracks: wide flag of $net is $wide, not 0 or 1"
        }
    }

    # Wide spans first, each group from the left
    set spans [lsort -integer -decreasing -index 4 [lsort -real -index 1 $spans]]
    set tracks {}
    set assigned [dict create]
    foreach span $spans {
        lassign $span net x1 x2 width wide
        set chosen -1
        if {!$wide} {
            for {set k 0} {$k < [llength $tracks]} {incr k} {
                lassign [lindex $tracks $k] track_width track_end
                if {$track_width == $width && $track_end + $gap < $x1} {
                    set chosen $k
                    break
                }
            }
        }
        if {$chosen < 0} {
            lappend tracks [list $width $x2]
            set chosen [expr {[llength $tracks] - 1}]
        } else {
            lset tracks $chosen 1 $x2
        }
        dict set assigned $net $chosen
    }
    return [dict create widths [lmap track $tracks {lindex $track 0}] track $assigned]
}

# Stack tracks of the given widths down from top, each taking at least
# least, gap apart or busy_gap apart next to a track in busy. Returns the
# snapped centre of each track and the bottom edge of the last.
proc lay::stack_tracks {top widths busy gap busy_gap least} {
    numbers lay::stack_tracks top [list $top]
    numbers lay::stack_tracks "track width" $widths 0
    numbers lay::stack_tracks spacing [list $gap $busy_gap $least] 0
    foreach k $busy {
        if {![string is integer -strict $k] || $k < 0 || $k >= [llength $widths]} {
            error "lay::stack_tracks: busy track $k is not one of the [llength $widths] tracks"
        }
    }

    set y $top
    set centres {}
    set k 0
    foreach width $widths {
        if {$k > 0} {
            set near_busy [expr {$k in $busy || $k - 1 in $busy}]
            set y [expr {$y - ($near_busy ? $busy_gap : $gap)}]
        }
        set half [expr {max($width, $least) / 2.0}]
        set centre [snap [expr {$y - $half}]]
        lappend centres $centre
        set y [expr {$centre - $half}]
        incr k
    }
    return [list $centres $y]
}
