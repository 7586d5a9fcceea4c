# Layout library

package require tcltest 2.5
namespace import ::tcltest::*

set testsFolder [file dirname [file normalize [info script]]]
set root [file dirname $testsFolder]
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}

# Each case runs in one Magic session, in order: name, description, body,
# and the expected return code and result (a glob pattern)
set cases {
    union-order {union gives the same box in both orders} {
        list [lay::union {0 0 1 2} {-1 1 3 1.5}] [lay::union {-1 1 3 1.5} {0 0 1 2}]
    } ok {{-1 0 3 2} {-1 0 3 2}}

    norm-reversed {norm sorts reversed corners} {
        lay::norm {3 4 1 2}
    } ok {1 2 3 4}

    snap-grid {snap rounds to the 5 nm grid} {
        list [lay::snap 1.0026] [lay::snap 1.0024] [lay::snap -0.0001]
    } ok {1.005 1 0}

    wire-diagonal {a diagonal wire is refused} {
        lay::wire m1 0 0 1 1
    } error {*not horizontal or vertical*}

    wire-narrow {a metal3 wire just under 0.30 um is refused} {
        lay::wire m3 0 0 5 0 0.295
    } error {*below the minimum width*}

    wire-minimum {a metal3 wire of 0.30 um is drawn} {
        lay::wire m3 0 0 5 0 0.3
    } ok {-0.15 -0.15 5.15 0.15}

    via-pad-small {a via1 pad 5 nm too narrow is refused} {
        lay::contact m1 m2 {10 10 10.255 10.32}
    } error {*too small*}

    via-pad-minimum {a via1 pad of 0.26 by 0.32 um is drawn} {
        lay::contact m1 m2 {10 10 10.26 10.32}
    } ok {10 10 10.26 10.32}

    via-upside-down {a via from metal3 down to metal1 is refused} {
        lay::via m3 m1 0 0
    } error {*not above*}

    via-unknown-layer {an unknown layer is refused} {
        lay::via m1 nokit 0 0
    } error {*unknown routing layer*}

    mos-type {a device type outside the kit is refused} {
        lay::mos_cell nokit 2 0.5 1
    } error {*not nfet or pfet*}

    mos-below-kit {a finger of 0.415 um, under the kit's least, is refused} {
        lay::mos_cell nfet 0.415 0.5 1 -gate top
    } error {*below the kit's 0.42 um*}

    mos-width-garbled {a garbled width is refused} {
        lay::mos_cell pfet 2u 0.5 1
    } error {*below the kit's 0.42 um*}

    mos-narrow-least {a finger of 0.42 um with its gate on one side is drawn} {
        dict get [lay::mos_cell nfet 0.42 0.5 1 -gate top] cell
    } ok {lull_nmos_w0p42_l0p5_f1_t_p1_s0p4}

    mos-narrow-fingers {a narrow finger is refused with two fingers} {
        lay::mos_cell nfet 0.5 8 2 -gate top
    } error {*needs one finger and the gate on one side*}

    mos-narrow-both {a narrow finger is refused with gates on both sides} {
        lay::mos_cell pfet 0.835 0.5 1
    } error {*needs one finger and the gate on one side*}

    mos-narrow-pads {narrow drain and source pads lie past the diffusion, away from the gate} {
        set geometry [lay::mos_cell nfet 0.5 8 1 -gate top]
        lassign [dict get $geometry active] - ay1
        lassign [lindex [dict get $geometry d] 1] - dy1 - dy2
        lassign [lindex [dict get $geometry s] 1] - sy1 - sy2
        lassign [lindex [dict get $geometry g] 1] - gy1
        list [lindex [dict get $geometry d] 0] [expr {$dy2 <= $ay1 + 1e-6}] \
             [expr {$sy2 <= $ay1 + 1e-6}] [expr {$gy1 > $ay1}]
    } ok {m2 1 1 1}

    mos-narrow-upper {the narrowest finger with metal2 stripes, 0.84 um, keeps them} {
        set geometry [lay::mos_cell pfet 0.84 0.5 3 -gate bottom]
        lassign [lindex [dict get $geometry d] 1] dx1 - dx2
        format %.3f [expr {$dx2 - $dx1}]
    } ok {0.400}

    mos-short {a gate of 0.495 um is refused} {
        lay::mos_cell nfet 2 0.495 1
    } error {*below 0.5*}

    mos-fingers-zero {zero fingers are refused} {
        lay::mos_cell pfet 2 0.5 0
    } error {*positive integer*}

    mos-fingers-fraction {a fractional finger count is refused} {
        lay::mos_cell pfet 2 0.5 2.5
    } error {*positive integer*}

    mos-option {an unknown option is refused} {
        lay::mos_cell nfet 2 0.5 1 -fingers 2
    } error {*unknown option*}

    mos-gate-side {a gate side other than both, top or bottom is refused} {
        lay::mos_cell nfet 2 0.5 1 -gate left
    } error {*not both, top or bottom*}

    mos-pairs {three strap pairs on a 2 um finger are refused} {
        lay::mos_cell nfet 2 0.5 1 -pairs 3
    } error {*do not fit*}

    mos-guard {a guard value other than 0, 1 or top is refused} {
        lay::mos_cell nfet 2 0.5 1 -guard 2
    } error {*not 0, 1 or top*}

    mos-guard-garbled {a guard side spelled otherwise is refused} {
        lay::mos_cell nfet 2 0.5 1 -guard Top
    } error {*not 0, 1 or top*}

    mos-guard-top {a guard ring with metal1 on top is contacted to li along its bottom, with no mcon} {
        cellname create guardtop
        load guardtop
        set dev [lay::mos XGT pfet 21 0.5 4 0 0 -gate bottom -guard top]
        lassign [lindex [dict get $dev b] 1] bx1 - bx2 by2
        lassign [dict get $dev bbox] - y1
        set xm [expr {($bx1 + $bx2) / 2.0}]
        set yb [expr {$y1 + 0.475}]
        flatten guardtop_flat
        load guardtop_flat
        list [dict exists $dev bb] [lay::has {locali mvnsubdiffcont} $xm $yb] [lay::has {mcon viali metal1} $xm $yb] \
             [lay::has {viali mcon} $xm [expr {$by2 - 0.115}]]
    } ok {0 1 0 1}

    mos-orient {an orientation outside 0 90 180 270 h v is refused} {
        lay::mos XBAD nfet 2 0.5 1 0 0 -orient 45
    } error {*not one of*}

    spine-short-upright {the short, wide spine of a 1 um finger is extended along y} {
        set dev [lay::mos XSHORT pfet 1 1 1 300 0]
        lassign [lindex [dict get $dev d] 1] x1 y1 x2 y2
        lassign [lay::spine_extend $dev d [expr {$y2 + 2.0}]] ex1 ey1 ex2 ey2
        list [expr {$x2 - $x1 > $y2 - $y1}] [expr {abs($ex1 - $x1) < 1e-6 && abs($ex2 - $x2) < 1e-6}] \
             [expr {abs($ey2 - $y2 - 2.0) < 1e-6}]
    } ok {1 1 1}

    spine-turned {a spine turned by 90 degrees is extended along x} {
        set dev [lay::mos XTURNED nfet 3 0.5 3 320 0 -orient 90]
        lassign [lindex [dict get $dev s] 1] x1 y1 x2 y2
        lassign [lay::spine_extend $dev s [expr {$x2 + 1.0}]] ex1 ey1 ex2 ey2
        list [expr {abs($ey1 - $y1) < 1e-6 && abs($ey2 - $y2) < 1e-6}] [expr {abs($ex2 - $x2 - 1.0) < 1e-6}]
    } ok {1 1}

    spine-no-orient {a device without its orientation is refused} {
        lay::spine_extend {d {m2 {0 0 0.4 0.36}}} d 2
    } error {*no orientation*}

    tap-narrow {a tap of 0.285 um is refused} {
        lay::tap p {0 20 2 20.285}
    } error {*smaller than*}

    tap-short {a tap of 0.705 um length is refused} {
        lay::tap n {0 20 0.705 20.29}
    } error {*smaller than*}

    tap-kind {a tap kind other than p or n is refused} {
        lay::tap x {0 20 2 20.29}
    } error {*not p or n*}

    tap-minimum {a 0.29 by 0.71 um tap is drawn} {
        lindex [lay::tap p {0 20 0.71 20.29}] 0
    } ok {m1}

    isowell-small {a deep n-well with no room inside is refused} {
        lay::isowell {100 100 105 110}
    } error {*no room inside*}

    isowell-option {an unknown isowell option is refused} {
        lay::isowell {100 100 120 120} -ntap 0
    } error {*unknown option*}

    isowell-ptap {a -ptap value other than 0 or 1 is refused} {
        lay::isowell {100 100 120 120} -ptap 2
    } error {*not 0 or 1*}

    isowell-margin {the NMOS margin with and without the p+ tap} {
        list [lay::isowell_margin 1] [lay::isowell_margin 0]
    } ok {1.89 1.44}

    nwell-side {an n-well tap side other than the four is refused} {
        lay::nwell {100 100 110 110} middle
    } error {*not bottom, top, left or right*}

    place-every-orientation {gate bars, spines and guard rings land on their layers in every orientation} {
        cellname create placetest
        load placetest
        set placed {}
        set x 0
        foreach orient {0 90 180 270 h v} {
            foreach type {nfet pfet nfet pfet} gate {top both bottom bottom} guard {0 1 top top} {
                lappend placed [lay::mos X$orient$type$guard $type 3 0.5 3 $x 0 \
                        -orient $orient -gate $gate -guard $guard]
                set x [expr {$x + 12}]
            }
        }
        flatten placetest_flat
        load placetest_flat
        set expect [dict create g viali gb viali d {metal2 via1 via2} s {metal2 via1 via2} b viali bb viali]
        set misses {}
        foreach dev $placed {
            foreach key {g gb d s b bb} {
                if {![dict exists $dev $key]} continue
                lassign [lay::center [lindex [dict get $dev $key] 1]] xc yc
                if {![lay::has [dict get $expect $key] $xc $yc]} {
                    lappend misses [dict get $dev inst].$key
                }
            }
        }
        set misses
    } ok {}

    net-label-plain {a net label names the metal without making a port, a pin is a port} {
        cellname create labeltest
        load labeltest
        lay::rect m4 {0 0 5 1}
        lay::net_label GA2A m4 {1 0.35 1.3 0.65}
        lay::pin RDY m4 {0 3 1 4}
        set found {}
        foreach box {{0.9 0.25 1.4 0.75} {-0.1 2.9 1.1 4.1}} {
            lay::setbox $box
            select area label
            lappend found [lindex [what -list] 1 0 0] [port index]
            select clear
        }
        set found
    } ok {GA2A {} RDY 1}

    net-label-bare {a net label over no metal of its layer is refused} {
        cellname create labelbare
        load labelbare
        lay::rect m3 {0 0 5 1}
        lay::net_label GA2A m4 {1 0.35 1.3 0.65}
    } error {*no metal4 under the label GA2A*}

    net-label-layer {a net label on a layer that is not a metal is refused} {
        lay::net_label GA2A nokit {1 0.35 1.3 0.65}
    } error {*nokit is not a metal*}

    write-generated {write saves the lull cells and the kit's generated cells beside the top} {
        cd [file join $::env(LULL_TEMP)]
        cellname create writetest
        load writetest
        lay::mos XW nfet 2 0.5 2 0 0
        set mim [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 5 l 5]
        load writetest
        getcell $mim child 0 0 parent 4000 0
        lay::write writetest
        set saved [lsort [lmap path [glob -directory build/mag *.mag] {file tail $path}]]
        list [file exists build/gds/writetest.gds] [expr {"lull_nmos_w2_l0p5_f2_b_p1_s0p4.mag" in $saved}] \
             [llength [lsearch -all -glob $saved sky130_fd_pr__cap_mim_m3_1_*]] \
             [expr {"writetest.mag" in $saved}]
    } ok {1 1 1 1}
}

# Run every case in Magic and collect one line of result each
set driver [makeFile {
    set root $::env(LULL_ROOT)
    foreach part {route devices dnwell} {
        source [file join $root layout lib $part.tcl]
    }
    source $::env(LULL_CASES)
    cellname create libtest
    load libtest
    foreach {name description body code pattern} $cases {
        set status [catch {uplevel #0 $body} result]
        puts "CASE $name [expr {$status == 1 ? "error" : "ok"}] [string map {\n " "} $result]"
    }
    puts "CASES DONE"
    quit -noprompt
} layout_lib_driver.tcl]
set casesFile [makeFile [list set cases $cases] layout_lib_cases.tcl]
set temporary [makeDirectory layout_lib_write]
array set env [list LULL_ROOT $root LULL_CASES $casesFile LULL_TEMP $temporary]
puts "    running [expr {[llength $cases] / 5}] cases in Magic"
set code [catch {
    exec magic -dnull -noconsole \
            -rcfile [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc] \
            $driver < /dev/null 2>@1
} output]
set results [dict create]
foreach line [split $output \n] {
    if {[regexp {^CASE (\S+) (ok|error) ?(.*)$} $line -> name status result]} {
        dict set results $name [list $status $result]
    }
}
if {![string match "*CASES DONE*" $output]} {
    puts "    Magic did not finish the cases:\n[join [lrange [split $output \n] end-15 end] \n]"
}

# One test for each case, failing where Magic gave no result
proc caseResult {name} {
    if {![dict exists $::results $name]} {
        return "no result from Magic"
    }
    return [dict get $::results $name]
}
foreach {name description body code pattern} $cases {
    test layout-$name $description -body {
        caseResult $name
    } -match glob -result [list $code $pattern]
}

cleanupTests
