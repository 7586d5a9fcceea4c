# Exit tracks, pin spacing and channel tracks of the layout library

package require tcltest 2.5
namespace import ::tcltest::*

set testsFolder [file dirname [file normalize [info script]]]
source [file join [file dirname $testsFolder] layout lib tracks.tcl]

# 1 if two lists of numbers agree to 1 nm
proc near {a b} {
    if {[llength $a] != [llength $b]} {
        return 0
    }
    foreach x $a y $b {
        if {abs($x - $y) > 0.001} {
            return 0
        }
    }
    return 1
}

# Cutting a wire around exit tracks
test tracks-1.1 {the array's rule tests the bare track and cuts 0.3 um wide of it} -body {
    lay::cut_around {0 20} {{8 11}} 0 0.3
} -result {{0 7.7} {11.3 20}}

test tracks-1.2 {the top cell's rule tests and cuts 0.6 um wide of the track} -body {
    lay::cut_around {0 20} {{8 11}} 0.6 0.6
} -result {{0 7.4} {11.6 20}}

test tracks-1.3 {a track 0.2 um beside the wire cuts it by the top cell's rule only} -body {
    list [lay::cut_around {0 10} {{10.2 13}} 0 0.3] [lay::cut_around {0 10} {{-3 -0.2}} 0 0.3] \
         [near [concat {*}[lay::cut_around {0 10} {{10.2 13}} 0.6 0.6]] {0 9.6}] \
         [near [concat {*}[lay::cut_around {0 10} {{-3 -0.2}} 0.6 0.6]] {0.4 10}]
} -result {{{0 10}} {{0 10}} 1 1}

test tracks-1.4 {a track exactly the test distance away leaves the wire whole, one just closer cuts it} -body {
    list [lay::cut_around {0 10} {{10.5 13}} 0.5 0.5] [lay::cut_around {0 10} {{10.25 13}} 0.5 0.5] \
         [lay::cut_around {0 10} {{-3 -0.5}} 0.5 0.5] [lay::cut_around {0 10} {{-3 -0.25}} 0.5 0.5]
} -result {{{0 10}} {{0 9.75}} {{0 10}} {{0.25 10}}}

test tracks-1.5 {two tracks give the same pieces in either order} -body {
    list [lay::cut_around {0 30} {{5 8} {20 23}} 0 0.3] [lay::cut_around {0 30} {{20 23} {5 8}} 0 0.3]
} -result {{{0 4.7} {8.3 19.7} {23.3 30}} {{0 4.7} {8.3 19.7} {23.3 30}}}

test tracks-1.6 {a track over the whole wire leaves nothing, no track leaves it whole} -body {
    list [lay::cut_around {2 4} {{0 6}} 0 0.3] [lay::cut_around {2 4} {} 0 0.3]
} -result {{} {{2 4}}}

test tracks-1.7 {a reversed span, a short track, a garbled number and a negative distance are refused} -body {
    list [catch {lay::cut_around {5 0} {} 0 0.3} reversed] $reversed \
         [catch {lay::cut_around {0 5} {{3}} 0 0.3} short] $short \
         [catch {lay::cut_around {0 5x} {} 0 0.3} garbled] $garbled \
         [catch {lay::cut_around {0 5} {} -0.1 0.3} negative] $negative
} -result {1 {lay::cut_around: span {5 0} runs from right to left}\
           1 {lay::cut_around: track {3} is not {x1 x2}}\
           1 {lay::cut_around: span {0 5x} is not a list of numbers}\
           1 {lay::cut_around: distance -0.1 is below 0}}

test tracks-2.1 {a span is clear at exactly the margin on either side, not just inside it} -body {
    list [lay::clear_of {0 10} {{10.5 12}} 0.5] [lay::clear_of {0 10} {{10.25 12}} 0.5] \
         [lay::clear_of {0 10} {{-3 -0.5}} 0.5] [lay::clear_of {0 10} {{-3 -0.25}} 0.5] \
         [lay::clear_of {0 10} {} 0.5]
} -result {1 0 1 0 1}

test tracks-2.2 {a track wholly inside the span is not clear} -body {
    lay::clear_of {0 10} {{4 5}} 0.5
} -result 0

test tracks-2.3 {a garbled span is refused} -body {
    lay::clear_of {0} {{4 5}} 0.5
} -returnCodes error -result {lay::cut_around: span {0} is not {x1 x2}}

# Exits of a bus order like the converter's, from the switch row up
set order {CFB_B VDD CFA_B VSS}
set exits {{CFA_B 10 13} {VDD 40 43} {CFB_B 70 73} {VSS 100 103}}

test tracks-3.1 {a wire passes the tracks of the buses below its own} -body {
    lmap net $order {lay::tracks_in_way $net $exits $order}
} -result {{} {{70 73}} {{40 43} {70 73}} {{10 13} {40 43} {70 73}}}

test tracks-3.2 {a net without a bus, or an exit of one, is refused} -body {
    list [catch {lay::tracks_in_way MID $exits $order} own] $own \
         [catch {lay::tracks_in_way VSS [linsert $exits 0 {MID 5 8}] $order} other] $other
} -result {1 {lay::tracks_in_way: MID has no bus in {CFB_B VDD CFA_B VSS}}\
           1 {lay::tracks_in_way: the exit of MID has no bus in {CFB_B VDD CFA_B VSS}}}

test tracks-3.3 {an exit that is not {net x1 x2} is refused} -body {
    lay::tracks_in_way VSS {{VDD 40}} $order
} -returnCodes error -result {lay::tracks_in_way: exit {VDD 40} is not {net x1 x2}}

# Pins of 0.33 um, counted as 0.39 um, need 0.69 um between their centres
test tracks-4.1 {pins of two nets exactly 0.69 um apart pass, 0.68 um apart are reported} -body {
    list [lay::crowded_pins {{A 10 0.33 0} {B 10.69 0.33 0}} 0.3 0.39] \
         [lay::crowded_pins {{A 10 0.33 0} {B 10.68 0.33 0}} 0.3 0.39]
} -result {{} {{A at 10 and B at 10.68}}}

test tracks-4.2 {a crowded pair is reported the same in either order} -body {
    list [lay::crowded_pins {{A 10 0.33 0} {B 10.68 0.33 0}} 0.3 0.39] \
         [lay::crowded_pins {{B 10.68 0.33 0} {A 10 0.33 0}} 0.3 0.39]
} -result {{{A at 10 and B at 10.68}} {{A at 10 and B at 10.68}}}

test tracks-4.3 {pins of one net may touch, pins of two nets at one place may not} -body {
    list [lay::crowded_pins {{A 10 0.33 0} {A 10.2 0.33 0}} 0.3 0.39] \
         [lay::crowded_pins {{A 10 0.33 0} {B 10 0.33 0}} 0.3 0.39]
} -result {{} {{A at 10 and B at 10}}}

test tracks-4.4 {a 2 um pad counts its own width} -body {
    list [lay::crowded_pins {{VL 20 2.0 0} {P1 21.5 0.33 0}} 0.3 0.39] \
         [lay::crowded_pins {{VL 20 2.0 0} {P1 21.49 0.33 0}} 0.3 0.39]
} -result {{} {{VL at 20 and P1 at 21.49}}}

test tracks-4.5 {a garbled place, a missing width and a negative width are refused} -body {
    list [catch {lay::crowded_pins {{A 1o 0.33 0}} 0.3 0.39} garbled] $garbled \
         [catch {lay::crowded_pins {{A 10}} 0.3 0.39} missing] $missing \
         [catch {lay::crowded_pins {{A 10 -0.33 0}} 0.3 0.39} negative] $negative
} -result {1 {lay::crowded_pins: place of the A pin {1o} is not a list of numbers}\
           1 {lay::crowded_pins: pin {A 10} is not {net x width ...}}\
           1 {lay::crowded_pins: width of the A pin -0.33 is below 0}}

# Packing with 1 um between spans on a track
test tracks-5.1 {narrow spans share a track when more than the gap apart} -body {
    list [lay::pack_tracks {{a 0 10 0.3 0} {b 11.05 20 0.3 0}} 1.0] \
         [lay::pack_tracks {{a 0 10 0.3 0} {b 11 20 0.3 0}} 1.0]
} -result {{widths 0.3 track {a 0 b 0}} {widths {0.3 0.3} track {a 0 b 1}}}

test tracks-5.2 {a wide span comes first and keeps its track to itself} -body {
    lay::pack_tracks {{a 0 10 0.3 0} {VL 30 40 1.0 1} {b 50 60 0.3 0}} 1.0
} -result {widths {1.0 0.3} track {VL 0 a 1 b 1}}

test tracks-5.3 {the order of the spans does not change the packing} -body {
    set spans {{a 0 10 0.3 0} {b 5 30 0.3 0} {c 12 20 0.3 0} {d 32 40 0.3 0}}
    set forward [lay::pack_tracks $spans 1.0]
    list [expr {$forward eq [lay::pack_tracks [lreverse $spans] 1.0]}] $forward
} -result {1 {widths {0.3 0.3} track {a 0 b 1 c 0 d 0}}}

test tracks-5.4 {spans of different widths do not share a track} -body {
    lay::pack_tracks {{a 0 10 0.3 0} {b 20 30 0.5 0}} 1.0
} -result {widths {0.3 0.5} track {a 0 b 1}}

test tracks-5.5 {no spans give no tracks} -body {
    lay::pack_tracks {} 1.0
} -result {widths {} track {}}

test tracks-5.6 {a net twice, a reversed span, a bad wide flag, a missing field and a zero width are refused} -body {
    list [catch {lay::pack_tracks {{a 0 10 0.3 0} {a 20 30 0.3 0}} 1.0} twice] $twice \
         [catch {lay::pack_tracks {{a 10 0 0.3 0}} 1.0} reversed] $reversed \
         [catch {lay::pack_tracks {{a 0 10 0.3 2}} 1.0} flag] $flag \
         [catch {lay::pack_tracks {{a 0 10 0.3}} 1.0} missing] $missing \
         [catch {lay::pack_tracks {{a 0 10 0 0}} 1.0} zero] $zero
} -result {1 {lay::pack_tracks: a has two spans}\
           1 {lay::pack_tracks: span of a {10 0} runs from right to left}\
           1 {lay::pack_tracks: wide flag of a is 2, not 0 or 1}\
           1 {lay::pack_tracks: span {a 0 10 0.3} is not {net x1 x2 width wide}}\
           1 {lay::pack_tracks: width of a is 0}}

# Stacking from y = 0 with 0.37 um gaps, 1.0 um beside a busy track, and
# 0.33 um at least for each track
test tracks-6.1 {quiet tracks stack 0.37 um apart, each at least 0.33 um tall} -body {
    lassign [lay::stack_tracks 0 {0.3 0.3} {} 0.37 1.0 0.33] centres bottom
    list $centres [near $bottom -1.03]
} -result {{-0.165 -0.865} 1}

test tracks-6.2 {a busy track keeps the wide gap on its side only, first or last} -body {
    lassign [lay::stack_tracks 0 {0.3 0.3 0.3} {0} 0.37 1.0 0.33] first first_bottom
    lassign [lay::stack_tracks 0 {0.3 0.3 0.3} {2} 0.37 1.0 0.33] last last_bottom
    list $first [near $first_bottom -2.36] $last [near $last_bottom -2.36]
} -result {{-0.165 -1.495 -2.195} 1 {-0.165 -0.865 -2.195} 1}

test tracks-6.3 {a busy track in the middle keeps the wide gap on both sides} -body {
    lassign [lay::stack_tracks 0 {0.3 0.3 0.3} {1} 0.37 1.0 0.33] centres bottom
    list $centres [near $bottom -2.99]
} -result {{-0.165 -1.495 -2.825} 1}

test tracks-6.4 {a wide track takes its own width} -body {
    lassign [lay::stack_tracks 10 {1.0 0.3} {} 0.37 1.0 0.33] centres bottom
    list $centres [near $bottom 8.3]
} -result {{9.5 8.465} 1}

test tracks-6.5 {a busy track that does not exist, a garbled width and a negative gap are refused} -body {
    list [catch {lay::stack_tracks 0 {0.3 0.3} {2} 0.37 1.0 0.33} busy] $busy \
         [catch {lay::stack_tracks 0 {0.3 wide} {} 0.37 1.0 0.33} garbled] $garbled \
         [catch {lay::stack_tracks 0 {0.3} {} -0.37 1.0 0.33} negative] $negative
} -result {1 {lay::stack_tracks: busy track 2 is not one of the 2 tracks}\
           1 {lay::stack_tracks: track width {0.3 wide} is not a list of numbers}\
           1 {lay::stack_tracks: spacing -0.37 is below 0}}

cleanupTests
