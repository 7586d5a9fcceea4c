# lull::sc tests

package require tcltest 2.5

namespace eval ::sc::test {
    namespace import ::tcltest::*

    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases sc]
    lappend ::auto_path [file join $root tcl]
    package require lull
    package require json

    variable command {-topology 2to1 -vdd 3.3 -iload 350u -fsw 11.2896meg -ripple 0.05 -cap cap_mim_m3_1}

    # Give each test its own output folder
    variable serial 0
    proc fresh {} {
        variable serial
        incr serial
        set directory [file join [temporaryDirectory] sc-$serial]
        file delete -force $directory
        return $directory
    }

    proc leftovers {directory} {
        if {![file exists $directory]} {
            return {}
        }
        return [lsort [glob -nocomplain -tails -directory $directory * .*]]
    }

    # Relative difference in percent
    proc percent {value reference} {
        return [expr {100.0 * ($value - $reference) / abs($reference)}]
    }

    # Run the sizer into a fresh folder
    proc size {args} {
        variable command
        return [lull::sc {*}$command {*}$args -dir [fresh]]
    }

    # Corner with one resistance for every switch role
    proc corner {vdd process cap ronw} {
        set switches {}
        foreach role {sa1 sa2 sb1 sb2 sb1_substrate} {
            lappend switches $role [list ronw $ronw]
        }
        return [dict create vdd $vdd process $process cap $cap switches $switches]
    }

    # Sizes of the drawn converter, as the Makefile passes them
    proc drawnSizes {} {
        variable root
        set channel [open [file join $root Makefile]]
        set text [read $channel]
        close $channel
        if {![regexp -line {^DRAWN = (.*)$} $text -> sizes]} {
            error "the Makefile has no DRAWN line"
        }
        return $sizes
    }

    # Run the sizer and keep what it prints
    proc printed {args} {
        variable command
        set script [list lappend auto_path [file join $::sc::test::root tcl]]
        append script "\npackage require lull\n"
        append script [list lull::sc {*}$command {*}$args -dir [fresh]]
        set path [file join [fresh] print.tcl]
        file mkdir [file dirname $path]
        set channel [open $path w]
        puts $channel $script
        close $channel
        return [exec [info nameofexecutable] $path]
    }

    # Run the ideal-switch ladder deck with its parameters replaced
    proc ladderDeck {parameters} {
        variable cases
        set channel [open [file join $cases ladder.sp]]
        set deck [read $channel]
        close $channel
        set line ".param"
        dict for {name value} $parameters {
            append line " $name=$value"
        }
        if {![regsub -line {^\.param vdd=.*$} $deck $line deck]} {
            error "ladder.sp has no parameter line"
        }
        set directory [fresh]
        file mkdir $directory
        set path [file join $directory ladder.sp]
        set channel [open $path w]
        puts -nonewline $channel $deck
        close $channel
        set channel [open [file join $directory .spiceinit] w]
        puts $channel "set num_threads=1"
        close $channel
        set here [pwd]
        cd $directory
        set status [catch {exec ngspice -b ladder.sp 2>@1} output]
        cd $here
        if {$status} {
            error "ladder.sp failed:\n$output"
        }
        set figures [dict create]
        foreach name {droop_mv ripple_mv deviation_mv} {
            if {![regexp -line "^$name = (\\S+)\$" $output -> value]
                    || ![string is double -strict $value]} {
                error "ladder.sp printed no $name:\n$output"
            }
            dict set figures $name $value
        }
        return $figures
    }
}

namespace eval ::sc::test {
    puts "sc.test: hold-up relation"

    test sc-1.1 {the hold-up capacitance at a 5 % window is 10P/(V^2 fs)} -body {
        set volts 1.65
        set power [expr {$volts * 350e-6}]
        set fs [expr {2 * 11.2896e6}]
        set general [lull::sc::HoldUp $power [expr {1.05 * $volts}] [expr {0.95 * $volts}] $fs]
        set reduced [expr {10.0 * $power / ($volts * $volts * $fs)}]
        expr {abs($general - $reduced) / $reduced < 1e-12}
    } -result 1

    test sc-1.2 {the hold-up capacitance is 93.9 pF at 1.65 V, 350 uA and 22.58 MHz} -body {
        set c [lull::sc::HoldUp [expr {1.65 * 350e-6}] [expr {1.05 * 1.65}] [expr {0.95 * 1.65}] 22.5792e6]
        format %.1f [expr {$c * 1e12}]
    } -result 93.9

    test sc-1.3 {the hold-up check passes at the required capacitance and stops just below it} -body {
        list [catch {lull::sc::CheckHoldUp 93.9e-12 93.9e-12}] \
                [catch {lull::sc::CheckHoldUp 93.89e-12 93.9e-12} message] $message
    } -result {0 1 {lull::sc: 93.89 pF from MID to AC ground is below the hold-up capacitance of 93.90 pF at the lowest supply}}

    test sc-1.4 {the command requires 103.3 pF at 3.0 V, 93.9 pF at 3.3 V and 86.1 pF at 3.6 V} -body {
        set result [size -trade {}]
        set needs {}
        foreach name {ss_3v0_125c ss_3v0_m40c tt_3v3_27c ff_3v6_m40c} {
            lappend needs [format %.1f [expr {1e12 * [dict get $result corners $name holdup]}]]
        }
        list $needs [format %.1f [expr {1e12 * [dict get $result holdup required]}]] \
                [dict get $result holdup supply]
    } -result {{103.3 103.3 93.9 86.1} 103.3 3.0}

    test sc-1.5 {the printout gives the requirement at the lowest supply and per corner} -body {
        set text [printed -trade {}]
        list [regexp {hold-up  C >= 2P/\(\(Vmax\^2 - Vmin\^2\) fs\) with V = VDD/2 is 103.3 pF at 3.0 V} $text] \
                [regexp -line {^  tt_3v3_27c +\S+ +93.9 } $text] [regexp -line {^  ff_3v6_m40c +\S+ +86.1 } $text]
    } -result {1 1 1}

    # Smallest capacitance of the given sizes, and the load whose hold-up
    # requirement at 3.0 V equals it: I = C (VDD/2) fs / 10
    proc holdUpLoad {} {
        set result [size -cf 18 -ch 36 -iload 100u]
        set smallest [dict get $result holdup smallest]
        return [list $smallest [expr {$smallest * 1.5 * 2 * 11.2896e6 / 10.0}]]
    }

    test sc-1.6 {with given sizes the hold-up check passes just below the requirement's load} -body {
        lassign [holdUpLoad] smallest load
        set result [size -cf 18 -ch 36 -iload [expr {0.999 * $load}]]
        set unit [lull::sc::UnitCapacitance [dict get [lull::sc::Kit sky130] corners ss_3v0_125c] \
                {cap_mim_m3_1 cap_mim_m3_2} 25]
        list [expr {[dict get $result holdup required] < $smallest}] \
                [format %.1f [expr {1e12 * $smallest}]] [format %.1f [expr {1e12 * 72 * $unit}]] \
                [format %.3f [expr {1e3 * $load}]]
    } -result {1 160.9 160.9 0.545}

    test sc-1.7 {with given sizes the hold-up check fails just above it and writes nothing} -body {
        lassign [holdUpLoad] smallest load
        set directory [fresh]
        set code [catch {lull::sc {*}$command -cf 18 -ch 36 -iload [expr {1.001 * $load}] -dir $directory} message]
        list $code [string match "*below the hold-up capacitance of *pF at the lowest supply" $message] \
                [leftovers $directory]
    } -result {1 1 {}}

    puts "sc.test: charge-flow model against the ideal-switch ladder in ngspice"

    foreach {name resistances} {
        10ohm   {10 10 10 10}
        60ohm   {60 60 60 60}
        unequal {70 50 30 20}
    } {
        test sc-2.$name "the model gives the droop, ripple and deviation of the ngspice ladder, switches $resistances Ohm" -body {
            lassign $resistances rsa1 rsa2 rsb1 rsb2
            set parameters [dict create vdd 3.0 iload 350e-6 cf 120e-12 ch 80e-12 \
                    rsa1 $rsa1 rsa2 $rsa2 rsb1 $rsb1 rsb2 $rsb2 \
                    tfloat 2e-9 fsw 11.2896e6 samples 200]
            set model [lull::sc::Ladder $parameters]
            set ripple [lull::sc::Ripple $parameters $model]
            set deck [ladderDeck [dict create vdd 3.0 iload 350u cf 120p ch 80p \
                    rsa1 $rsa1 rsa2 $rsa2 rsb1 $rsb1 rsb2 $rsb2 tfloat 2n fsw 11.2896meg]]
            set errors {}
            foreach {figure value} [list droop_mv [expr {1e3 * [dict get $model droop]}] \
                    ripple_mv [expr {1e3 * [dict get $ripple ripple]}] \
                    deviation_mv [expr {1e3 * [dict get $model deviation]}]] {
                set error [percent $value [dict get $deck $figure]]
                puts [format "  %-12s model %8.3f  ngspice %8.3f  %+.2f %%" $figure $value \
                        [dict get $deck $figure] $error]
                if {abs($error) > 1.0} {
                    lappend errors $figure
                }
            }
            set errors
        } -result {}
    }

    test sc-2.3 {the settling factor falls from 1 as the switch resistance grows} -body {
        set factors {}
        foreach resistance {0.01 10 60 100} {
            set parameters [dict create vdd 3.0 iload 350e-6 cf 120e-12 ch 80e-12 \
                    rsa1 $resistance rsa2 $resistance rsb1 $resistance rsb2 $resistance \
                    tfloat 0.0 fsw 11.2896e6 samples 200]
            lappend factors [format %.2f [dict get [lull::sc::Ripple $parameters \
                    [lull::sc::Ladder $parameters]] settling]]
        }
        set factors
    } -result {0.99 0.93 0.71 0.59}

    test sc-2.4 {the sawtooth is I/(fs C) by hand} -body {
        set parameters [dict create vdd 3.0 iload 350e-6 cf 120e-12 ch 80e-12 \
                rsa1 60 rsa2 60 rsb1 60 rsb2 60 tfloat 2e-9 fsw 11.2896e6 samples 50]
        set ripple [lull::sc::Ripple $parameters [lull::sc::Ladder $parameters]]
        list [format %.2f [expr {1e3 * [dict get $ripple sawtooth]}]] \
                [format %.2f [expr {1e3 * 350e-6 / (2 * 11.2896e6 * 320e-12)}]] \
                [format %.2f [expr {1e3 * [dict get $ripple dip]}]]
    } -result {48.44 48.44 8.75}

    test sc-2.6 {the droop over the load equals RSSL with ideal switches and a stiff CH, within 1 %} -body {
        set parameters [dict create vdd 3.0 iload 350e-6 cf 100e-12 ch 1e-6 \
                rsa1 1e-3 rsa2 1e-3 rsb1 1e-3 rsb2 1e-3 tfloat 0.0 fsw 11.2896e6 samples 50]
        set rout [expr {-[dict get [lull::sc::Ladder $parameters] droop] / 350e-6}]
        set rssl [expr {1.0 / (8.0 * 100e-12 * 11.2896e6)}]
        list [format %.1f $rssl] [expr {abs([percent $rout $rssl]) < 1.0}]
    } -result {110.7 1}

    test sc-2.7 {the droop over the load equals RFSL with very large capacitors, within 1 %} -body {
        set parameters [dict create vdd 3.0 iload 350e-6 cf 1e-6 ch 1e-6 \
                rsa1 70 rsa2 50 rsb1 30 rsb2 20 tfloat 0.0 fsw 11.2896e6 samples 50]
        set rout [expr {-[dict get [lull::sc::Ladder $parameters] droop] / 350e-6}]
        expr {abs([percent $rout [expr {(70 + 50 + 30 + 20) / 4.0}]]) < 1.0}
    } -result 1

    test sc-2.8 {a 1.5 ns float raises RFSL by the duty cycle, about 3.5 %, as printed} -body {
        set parameters [dict create vdd 3.0 iload 350e-6 cf 1e-6 ch 1e-6 \
                rsa1 10 rsa2 10 rsb1 10 rsb2 10 tfloat 1.5e-9 fsw 11.2896e6 samples 50]
        set rout [expr {-[dict get [lull::sc::Ladder $parameters] droop] / 350e-6}]
        set half [expr {0.5 / 11.2896e6}]
        set stretched [expr {10.0 * $half / ($half - 1.5e-9)}]
        set printed [dict get [size -trade {} -tfloat 1.5n] corners tt_3v3_27c]
        list [format %.1f [percent $stretched 10.0]] [expr {abs([percent $rout $stretched]) < 1.0}] \
                [expr {abs([percent [dict get $printed rfsl_float] \
                    [expr {[dict get $printed rfsl] * $half / ($half - 1.5e-9)}]]) < 1e-9}]
    } -result {3.5 1 1}

    test sc-2.5 {a sunk load mirrors the droop of a drawn one} -body {
        set parameters [dict create vdd 3.0 iload 350e-6 cf 120e-12 ch 80e-12 \
                rsa1 60 rsa2 40 rsb1 30 rsb2 20 tfloat 1e-9 fsw 11.2896e6 samples 50]
        set drawn [lull::sc::Ladder $parameters]
        dict set parameters iload -350e-6
        set sunk [lull::sc::Ladder $parameters]
        expr {abs([dict get $drawn droop] + [dict get $sunk droop]) < 1e-9}
    } -result 1

    puts "sc.test: sizing of the converter"

    # Listed miss: the drawn converter was sized with a 1.5 ns float and
    # widths rounded to the nearest finger, and the sizer now takes the
    # float_time row's 3.5 ns and rounds up (design review R13, R15)
    test sc-3.1 {the sizer reproduces the switches and capacitors of lull_midrail} -constraints knownMiss -body {
        set result [size -trade {}]
        set widths [dict get $result switches widths]
        list {*}[lmap role {sa1 sa2 sb1 sb2} {format %g [dict get $widths $role]}] \
                [dict get $result capacitors cf_units] [dict get $result capacitors ch_units] \
                [dict get $result area pattern]
    } -result {420 420 126 126 54 36 {D A A A H B B B L L B B B H A A A D}}

    test sc-3.2 {the sizing corners are both slow corners at 3.0 V} -body {
        dict get [size -trade {}] sizing
    } -result {ss_3v0_125c ss_3v0_m40c}

    test sc-3.3 {regression check: the area of the drawn sizes lies within 1 % of the drawn guard ring, 565.01 x 372.25 um} -body {
        set area [dict get [size -trade {} {*}[drawnSizes]] area area]
        expr {abs([percent $area [expr {565.01 * 372.25}]]) < 1.0}
    } -result 1

    test sc-3.7 {the Makefile's drawn sizes are those of cells/lull_midrail.spice} -body {
        set channel [open [file join $root cells lull_midrail.spice]]
        set text [read $channel]
        close $channel
        set found {}
        foreach {flag pattern} {
            -cf  {^XCA1 CFA_T CFA_B \S+ W=25 L=25 m=(\d+)$}
            -chh {^XCH1 MID VDD \S+ W=25 L=25 m=(\d+)$}
            -chl {^XCL1 MID VSS \S+ W=25 L=25 m=(\d+)$}
            -wsa1 {^XSA1 CT GA1 VDD VDD \S+ W=21 L=0.5 m=(\d+)$}
            -wsa2 {^XSA2 CB GA2 MID MID \S+ W=21 L=0.5 m=(\d+)$}
            -wsb1 {^XSB1 CT GB1 MID MID \S+ W=21 L=0.5 m=(\d+)$}
            -wsb2 {^XSB2 CB GB2 VSS VSS \S+ W=21 L=0.5 m=(\d+)$}
        } {
            if {![regexp -line $pattern $text -> count]} {
                error "cells/lull_midrail.spice has no line for $flag"
            }
            dict set found $flag $count
        }
        set schematic [list -cf [dict get $found -cf] -ch [expr {[dict get $found -chh] + [dict get $found -chl]}]]
        foreach flag {-wsa1 -wsa2 -wsb1 -wsb2} {
            lappend schematic $flag [expr {21 * [dict get $found $flag]}]
        }
        expr {$schematic eq [drawnSizes]}
    } -result 1

    puts "sc.test: the float of the sizing and the trade against CH"

    test sc-8.1 {the sizing float is the limit of the float_time row, 3.5 ns} -body {
        set result [size -trade {}]
        list [format %.3g [expr {1e9 * [dict get $result float value]}]] \
                [string match "the limit of the float_time row in *signoff/lull.toml" [dict get $result float origin]] \
                [format %.3g [expr {1e9 * [dict get $result options tfloat]}]]
    } -result {3.5 1 3.5}

    test sc-8.2 {a row limit of 2.6 ns in another configuration is taken} -body {
        set result [size -trade {} -config [file join $cases float_2n6.toml]]
        list [format %.3g [expr {1e9 * [dict get $result float value]}]] \
                [dict get $result capacitors cf_units] [dict get $result capacitors ch_units]
    } -result {2.6 54 36}

    test sc-8.3 {the drawn sizes miss the sizing margin at the row's float, 4.21 % against 4.00 %} -body {
        set capacitors [dict get [size -trade {} {*}[drawnSizes]] capacitors]
        list [format %.2f [expr {100.0 * [dict get $capacitors deviation]}]] [dict get $capacitors corner] \
                [dict get $capacitors met]
    } -result {4.21 ss_3v0_125c 0}

    test sc-8.4 {at 3.5 ns the sizer buys the float with CH, CF 54 and CH 72 units} -body {
        set result [size -trade {}]
        set capacitors [dict get $result capacitors]
        list [dict get $capacitors cf_units] [dict get $capacitors ch_units] \
                [format %.0f [dict get $result area area]] [dict get $capacitors met]
    } -result {54 72 255516 1}

    test sc-8.5 {one column step less of CF or of CH misses the target at 3.5 ns} -body {
        set result [size -trade {}]
        set corners [dict get [lull::sc::Kit sky130] corners]
        set options [dict get $result options]
        set widths [dict get $result switches widths]
        set target [dict get $result capacitors target]
        set misses {}
        foreach {cf ch} {36 72 54 36} {
            lassign [lull::sc::SizingDeviation $corners [dict get $result sizing] $widths $cf $ch 3.5e-9 $options] deviation
            lappend misses [expr {$deviation > $target}]
        }
        set misses
    } -result {1 1}

    test sc-8.6 {of two arrays of the same area the one with less CF wins} -body {
        set result [size -trade {}]
        set plain [lull::sc::Area 72 18 [dict get $result options]]
        list [format %.0f [dict get $plain area]] [dict get $result capacitors cf_units]
    } -result {255516 54}

    test sc-8.7 {the trade of float against CH and area from 1 ns to the row's 3.5 ns} -body {
        set trade {}
        foreach entry [dict get [size] trade] {
            lappend trade [list [format %.3g [expr {1e9 * [dict get $entry tfloat]}]] \
                    [dict get $entry cf_units] [dict get $entry ch_units] [format %.0f [dict get $entry area]]]
        }
        set trade
    } -result {{1 36 72 210325} {1.5 54 36 210325} {2 54 36 210325} {2.6 54 36 210325} {3 54 36 210325} {3.5 54 72 255516}}

    test sc-8.8 {the deviation at 2.6 ns and 3.5 ns with the sizes chosen there} -body {
        set margins {}
        foreach entry [dict get [size] trade] {
            if {[format %.3g [expr {1e9 * [dict get $entry tfloat]}]] in {2.6 3.5}} {
                lappend margins [format %.2f [expr {100.0 * [dict get $entry deviation]}]]
            }
        }
        set margins
    } -result {3.85 3.41}

    foreach {name file pattern} {
        no-row      float_none.toml     {*hold no spec row float_time}
        twice       float_twice.toml    {*hold the spec row float_time twice}
        no-max      float_no_max.toml   {*float_time row of * has no positive max}
        zero        float_zero.toml     {*float_time row of * has no positive max}
        unit        float_unit.toml     {*float_time row of * has no unit of time*}
        garbled     float_garbled.toml  {*line 7 of * cannot be read: max = 3.5 ns}
        include     float_include.toml  {*sign-off configuration *absent.toml does not exist}
        quarter     float_long.toml     {*float time must lie from 0 to a quarter period, got 30 ns (the limit of the float_time row*}
        missing     float_absent.toml   {*sign-off configuration *float_absent.toml does not exist}
    } {
        test sc-8.$name "a configuration whose float row is $name fails and writes nothing" -body {
            set directory [fresh]
            set code [catch {lull::sc {*}$command -config [file join $cases $file] -dir $directory} message]
            list $code [string match $pattern $message] $message [leftovers $directory]
        } -match glob -result {1 1 * {}}
    }

    test sc-8.given {a given float is used and named as given} -body {
        set result [size -trade {} -tfloat 2.6n]
        list [dict get $result float origin] [dict get $result capacitors cf_units] [dict get $result capacitors ch_units]
    } -result {{given by -tfloat} 54 36}

    test sc-8.small {a row limit of 1 ps is taken} -body {
        set result [size -trade {} -config [file join $cases float_small.toml]]
        format %.3g [expr {1e12 * [dict get $result float value]}]
    } -result 1

    test sc-8.spice-text {currents are named with the suffix that the benches use} -body {
        lmap value {350e-6 -350e-6 1.5e-3 2e-9 0.5 999e-6 1e-3} {lull::sc::SpiceText $value}
    } -result {350u -350u 1.5m 2n 500m 999u 1m}

    puts "sc.test: switch widths round up to whole fingers"

    foreach {name fingers expected} {
        whole      20.0   20
        past-whole 20.01  21
        past-half  20.51  21
        below-half 20.49  21
        small      0.4    1
    } {
        test sc-9.$name "a need of $fingers fingers draws $expected" -body {
            set ronw [expr {$fingers * 21 * 60.0}]
            set corners [dict create a [corner 3.0 ss low $ronw]]
            dict get [lull::sc::SizeSwitches $corners a {rswitch 60 finger 21}] fingers sa1
        } -result $expected
    }

    test sc-9.worst {the printed resistance of the drawn widths never exceeds -rswitch} -body {
        set over {}
        foreach arguments {{} {-iload 10u -rswitch 810}} {
            set result [size -trade {} {*}$arguments]
            set limit [dict get $result options rswitch]
            foreach role {sa1 sa2 sb1 sb2} {
                lassign [dict get $result switches worst $role] resistance
                if {$resistance > $limit} {
                    lappend over "$role [format %.1f $resistance] > $limit"
                }
            }
        }
        set over
    } -result {}

    test sc-9.drawn {the drawn widths give 60.4 Ohm and 61.1 Ohm, which -rswitch 61.2 reproduces} -body {
        set drawn [size -trade {} {*}[drawnSizes]]
        set worst [lmap role {sa1 sb1} {format %.1f [lindex [dict get $drawn switches worst $role] 0]}]
        set widths [dict get [size -trade {} -rswitch 61.2] switches widths]
        list $worst [lmap role {sa1 sa2 sb1 sb2} {format %g [dict get $widths $role]}]
    } -result {{60.4 61.1} {420 420 126 126}}

    foreach {name arguments pattern} {
        cf-columns {-cf 20}      {*-cf must be a whole number of units filling whole columns*multiple of 18*}
        ch-columns {-ch 18}      {*-ch must be a whole number of units*multiple of 36*}
        ch-text    {-ch many}    {*-ch must be a whole number*}
        width      {-wsa1 430}   {*-wsa1 must be a whole number of 21 um fingers, got '430'}
        width-zero {-wsb2 0}     {*-wsb2 must be a whole number of 21 um fingers*}
        trade      {-trade 30n}  {*-trade must hold float times from 0 to a quarter period, got '30n'}
        tfloat     {-tfloat fast} {*-tfloat must be row or a number, got 'fast'}
    } {
        test sc-9.$name "given sizes that are $name fail and write nothing" -body {
            set directory [fresh]
            set code [catch {lull::sc {*}$command {*}$arguments -dir $directory} message]
            list $code [string match $pattern $message] $message [leftovers $directory]
        } -match glob -result {1 1 * {}}
    }

    # Hand figures at tt_3v3_27c for the drawn sizes (SA 420 um, SB 126 um,
    # CF 54 and CH 36 units), from the kit data of that corner:
    #   unit   2 x (1.9999 fF/um2 x 625 um2 + 0.15135 fF/um x 100 um) = 2.5301 pF
    #   CF     54 x 2.5301 pF = 136.63 pF, CH 36 x 2.5301 pF = 91.09 pF
    #   RSSL   1 / (8 x 136.63 pF x 11.2896 MHz) = 81.04 Ohm
    #   SA     17247 Ohm um / 420 um = 41.06 Ohm, SB 4569.5 / 126 = 36.27 Ohm
    #   RFSL   (41.06 + 41.06 + 36.27 + 36.27) / 4 = 38.67 Ohm
    #   float  38.67 x 44.29 ns / (44.29 ns - 3.5 ns) = 41.98 Ohm
    test sc-3.4 {the asymptotes at the typical corner against hand figures, RSSL 81.04 and RFSL 38.67 Ohm} -body {
        set tt [dict get [size -trade {} {*}[drawnSizes]] corners tt_3v3_27c]
        set found {}
        foreach {key expected} {cf 136.63e-12 ch 91.09e-12 rssl 81.04 rfsl 38.67 rfsl_float 41.98} {
            if {abs([percent [dict get $tt $key] $expected]) > 0.02} {
                lappend found "$key [dict get $tt $key], by hand $expected"
            }
        }
        set found
    } -result {}

    # Losses at tt_3v3_27c for the drawn sizes, fsw 11.2896 MHz, VDD/2 1.65 V:
    #   gates     2 x 1.65 V x (2 x 420 x 1.7994 fC + 2 x 126 x 2.4752 fC) x fsw = 79.55 uW
    #   drains    2 x 1.65 V x (2 x 420 x 0.69059 fC + 2 x 126 x 0.70177 fC) x fsw = 28.20 uW
    #   plates    54 x (12.37 aF/um2 x 625 + 40.99 aF/um x 100) = 0.63881 pF,
    #             2 x 0.63881 pF x 1.65 V x 1.65 V x fsw = 39.27 uW
    #   stages    2 x 1092 um / 8 = 273 um of drivers with mean qg 4.8420 fC/um
    #             and qd 1.3106 fC/um: 273 x (4.8420 x 3.3 + 1.3106 x 0.825) fC x fsw = 52.58 uW
    #   buffers   273 / 3 = 91 um: 91 x (4.8420 + 1.3106) fC x 3.3 V x fsw = 20.86 uW
    #   total     220.46 uW, so no-load current 220.46 uW / 3.3 V = 66.81 uA
    # The efficiency takes the ladder's droop (sc-2 holds the ladder to
    # ngspice): MID x 350 uA / (3.3 V x 175 uA + 220.46 uW).
    test sc-3.5 {the losses, efficiency and no-load current at the typical corner against hand figures} -body {
        set tt [dict get [size -trade {} {*}[drawnSizes]] corners tt_3v3_27c]
        set found {}
        foreach {key expected} {gates 79.55e-6 switch_drains 28.20e-6 plates 39.27e-6
                output_stages 52.58e-6 buffers 20.86e-6 total 220.46e-6} {
            set value [dict get $tt losses $key]
            if {abs([percent $value $expected]) > 0.05} {
                lappend found "$key $value, by hand $expected"
            }
        }
        set mid [expr {1.65 + [dict get $tt loads 1 droop]}]
        set efficiency [expr {$mid * 350e-6 / (3.3 * 175e-6 + 220.46e-6)}]
        foreach {key value expected} [list efficiency [dict get $tt efficiency] $efficiency \
                noload [dict get $tt noload] 66.81e-6] {
            if {abs([percent $value $expected]) > 0.05} {
                lappend found "$key $value, by hand $expected"
            }
        }
        set found
    } -result {}

    test sc-3.6 {the predictions file holds every figure at every corner} -body {
        set directory [fresh]
        lull::sc {*}$command -trade {} -dir $directory
        set channel [open [file join $directory sc.json]]
        set data [json::json2dict [read $channel]]
        close $channel
        set count [dict create]
        foreach item [dict get $data predictions] {
            dict incr count [dict get $item figure]
        }
        lsort -stride 2 $count
    } -result {deviation 8 droop 8 efficiency 4 noload_current 4 ripple 8}

    test sc-3.8 {sc.json names the float's origin and each switch's worst resistance with its corner} -body {
        set directory [fresh]
        lull::sc {*}$command -trade {} -dir $directory
        set channel [open [file join $directory sc.json]]
        set data [json::json2dict [read $channel]]
        close $channel
        list [string match "the limit of the float_time row in *" [dict get $data sizes float origin]] \
                [format %.3g [expr {1e9 * [dict get $data sizes float value]}]] \
                [format %.1f [dict get $data sizes switches worst sb1 ohm]] \
                [dict get $data sizes switches worst sb1 corner]
    } -result {1 3.5 52.4 ss_3v0_125c}

    test sc-3.9 {sc.json keeps a list of two trade floats and a given float as option text} -body {
        set directory [fresh]
        lull::sc {*}$command -trade {1n 2n} -tfloat 2.6n -dir $directory
        set channel [open [file join $directory sc.json]]
        set text [read $channel]
        close $channel
        set data [json::json2dict $text]
        list [regexp {"trade"\s*:\s*"1n 2n"} $text] [format %.3g [expr {1e9 * [dict get $data options tfloat]}]]
    } -result {1 2.6}

    puts "sc.test: refused inputs"

    foreach {name kit pattern} {
        empty     empty     {lull::sc: the kit data hold no corner}
        no-wiring nowiring  {lull::sc: kit data *nowiring.tcl has no wiring}
        cut       cut       {lull::sc: kit data *cut.tcl cannot be read: *}
    } {
        test sc-4.kit-$name "kit data that are $name fail and write nothing" -setup {
            set saved $lull::home
            set lull::home [file join $cases]
        } -body {
            set directory [fresh]
            set code [catch {lull::sc {*}$command -kit $kit -config [file join $root signoff lull.toml] \
                    -dir $directory} message]
            list $code [string match $pattern $message] $message [leftovers $directory]
        } -cleanup {
            set lull::home $saved
        } -match glob -result {1 1 * {}}
    }

    test sc-4.1 {a wrong kit name fails and writes nothing} -body {
        set directory [fresh]
        set code [catch {lull::sc {*}$command -kit nokit -dir $directory} message]
        list $code $message [leftovers $directory]
    } -result {1 {lull::sc: no kit data for 'nokit' (expected tcl/lull/kit/nokit.tcl)} {}}

    foreach {name arguments pattern} {
        missing_topology {-vdd 3.3 -iload 350u -fsw 11.2896meg -ripple 0.05 -cap cap_mim_m3_1} {*missing option -topology*}
        missing_cap      {-topology 2to1 -vdd 3.3 -iload 350u -fsw 11.2896meg -ripple 0.05} {*missing option -cap*}
        topology         {-topology 3to1 -vdd 3.3 -iload 350u -fsw 11.2896meg -ripple 0.05 -cap cap_mim_m3_1} {*-topology must be one of 2to1*}
        cap              {-topology 2to1 -vdd 3.3 -iload 350u -fsw 11.2896meg -ripple 0.05 -cap cap_mim_m5} {*-cap must be one of*}
        vdd_low          {-topology 2to1 -vdd 2.99 -iload 350u -fsw 11.2896meg -ripple 0.05 -cap cap_mim_m3_1} {*-vdd 2.99 V lies outside*}
        vdd_high         {-topology 2to1 -vdd 3.61 -iload 350u -fsw 11.2896meg -ripple 0.05 -cap cap_mim_m3_1} {*-vdd 3.61 V lies outside*}
        vdd_text         {-topology 2to1 -vdd high -iload 350u -fsw 11.2896meg -ripple 0.05 -cap cap_mim_m3_1} {*-vdd must be a number*}
        iload_zero       {-topology 2to1 -vdd 3.3 -iload 0 -fsw 11.2896meg -ripple 0.05 -cap cap_mim_m3_1} {*-iload must lie above 0*}
        ripple_zero      {-topology 2to1 -vdd 3.3 -iload 350u -fsw 11.2896meg -ripple 0 -cap cap_mim_m3_1} {*-ripple must lie between 0 and 0.5*}
        margin_low       {-topology 2to1 -vdd 3.3 -iload 350u -fsw 11.2896meg -ripple 0.05 -cap cap_mim_m3_1 -margin 0.19} {*-margin must be at least 0.2*}
        unit_large       {-topology 2to1 -vdd 3.3 -iload 350u -fsw 11.2896meg -ripple 0.05 -cap cap_mim_m3_1 -unit 30.01} {*-unit must lie from 5 to 30 um*}
        tfloat_nan       {-topology 2to1 -vdd 3.3 -iload 350u -fsw 11.2896meg -ripple 0.05 -cap cap_mim_m3_1 -tfloat nan} {*-tfloat must be row or a number*}
        stack            {-topology 2to1 -vdd 3.3 -iload 350u -fsw 11.2896meg -ripple 0.05 -cap cap_mim_m3_2} {*-stack 1 places cap_mim_m3_2 over*}
        unknown          {-topology 2to1 -vdd 3.3 -iload 350u -fsw 11.2896meg -ripple 0.05 -cap cap_mim_m3_1 -rippel 0.05} {*unknown option -rippel*}
        odd              {-topology 2to1 -vdd 3.3 -iload} {*has no value*}
    } {
        test sc-4.$name "lull::sc refuses $name and writes nothing" -body {
            set directory [fresh]
            set code [catch {lull::sc {*}$arguments -dir $directory} message]
            list $code [string match $pattern $message] [leftovers $directory]
        } -result {1 1 {}}
    }

    test sc-4.limits {inputs at their limits are taken} -body {
        set result [size -margin 0.2 -unit 25 -vdd 3.0]
        dict exists $result corners tt_3v3_27c
    } -result 1

    # Each option just past its limit, refused before anything is sized
    foreach {name option value pattern} {
        iload-high     -iload   100.1m   {*-iload must lie above 0 and at most 100m, got 0.1001}
        fsw-low        -fsw     99.99k   {*-fsw must lie between 100k and 1g, got 99990.0}
        fsw-high       -fsw     1.0001g  {*-fsw must lie between 100k and 1g, got 1000100000.0}
        ripple-half    -ripple  0.5      {*-ripple must lie between 0 and 0.5 *got 0.5}
        margin-one     -margin  1        {*-margin must be at least 0.2 and below 1, got 1.0}
        rswitch-zero   -rswitch 0        {*-rswitch must lie above 0 and at most 10k, got 0.0}
        rswitch-high   -rswitch 10.001k  {*-rswitch must lie above 0 and at most 10k, got 10001.0}
        unit-small     -unit    4.99     {*-unit must lie from 5 to 30 um*got 4.99}
        rows-zero      -rows    0        {*-rows must lie from 1 to 50, got 0}
        rows-high      -rows    51       {*-rows must lie from 1 to 50, got 51}
        finger-small   -finger  0.99     {*-finger must lie from 1 to 100 um, got 0.99}
        finger-large   -finger  100.01   {*-finger must lie from 1 to 100 um, got 100.01}
        bus-narrow     -bus     0.99     {*-bus must lie from 1 to 20 um, got 0.99}
        bus-wide       -bus     20.01    {*-bus must lie from 1 to 20 um, got 20.01}
        taper-one      -taper   1        {*-taper must lie above 1 and at most 100, got 1.0}
        taper-high     -taper   100.01   {*-taper must lie above 1 and at most 100, got 100.01}
        fanout-one     -fanout  1        {*-fanout must lie above 1 and at most 20, got 1.0}
        fanout-high    -fanout  20.01    {*-fanout must lie above 1 and at most 20, got 20.01}
        samples-few    -samples 9        {*-samples must lie from 10 to 10000, got 9}
        samples-many   -samples 10001    {*-samples must lie from 10 to 10000, got 10001}
        tfloat-quarter -tfloat  22.15n   {*float time must lie from 0 to a quarter period, got 22.15 ns (given by -tfloat)}
        tfloat-below   -tfloat  -0.01n   {*float time must lie from 0 to a quarter period, got -0.01 ns (given by -tfloat)}
        trade-quarter  -trade   {1n 22.15n} {*-trade must hold float times from 0 to a quarter period, got '22.15n'}
        trade-below    -trade   {-0.01n} {*-trade must hold float times from 0 to a quarter period, got '-0.01n'}
    } {
        test sc-4.$name "lull::sc refuses $option $value, just past its limit, and writes nothing" -body {
            set directory [fresh]
            set code [catch {lull::sc {*}$command $option $value -dir $directory} message]
            list $code [string match $pattern $message] $message [leftovers $directory]
        } -match glob -result {1 1 * {}}
    }

    # Options of the sizing run as lull::sc takes them by default
    proc checked {args} {
        set options [dict create vdd 3.3 iload 350e-6 fsw 11.2896e6 ripple 0.05 margin 0.2 \
                rswitch 60.0 unit 25.0 rows 9 finger 21.0 bus 3.0 taper 8.0 fanout 4.0 samples 100 \
                cap cap_mim_m3_1 stack 1 cf {} ch {} wsa1 {} wsa2 {} wsb1 {} wsb2 {}]
        set options [dict merge $options $args]
        lull::sc::Validate $options [dict get [lull::sc::Kit sky130] corners]
        return taken
    }

    test sc-4.edges {every option at an edge of its range is taken} -body {
        set refused {}
        foreach {key value} {
            iload 0.1 fsw 1e5 fsw 1e9 ripple 0.4999 margin 0.999 rswitch 1e4
            unit 5.0 unit 30.0 rows 1 rows 50 finger 1.0 finger 100.0 bus 1.0 bus 20.0
            taper 1.001 taper 100.0 fanout 1.001 fanout 20.0 samples 10 samples 10000
        } {
            if {[catch {checked $key $value} message]} {
                lappend refused "$key $value: $message"
            }
        }
        set refused
    } -result {}

    test sc-4.float-edges {float times of 0 and of 22.14 ns, just inside a quarter period, are taken} -body {
        set floats [lull::sc::TradeFloats {0 22.14n} 11.2896e6]
        set result [size -trade {} -tfloat 22.14n]
        list [lmap value $floats {format %.4g [expr {1e9 * $value}]}] \
                [format %.4g [expr {1e9 * [dict get $result float value]}]] \
                [format %g [dict get [size -trade {} -tfloat 0] float value]]
    } -result {{0 22.14} 22.14 0}

    puts "sc.test: the worse of two corners in either order"


    foreach {name first second} {
        hot-first  {hot 12600} {cold 6300}
        cold-first {cold 6300} {hot 12600}
    } {
        test sc-7.$name "the switches take the wider of two sizing corners, $name" -body {
            set corners [dict create \
                    [lindex $first 0] [corner 3.0 ss low [lindex $first 1]] \
                    [lindex $second 0] [corner 3.0 ss low [lindex $second 1]]]
            set sizes [lull::sc::SizeSwitches $corners [dict keys $corners] {rswitch 60 finger 21}]
            format %g [dict get $sizes widths sa1]
        } -result 210
    }

    foreach {name order} {low-first {low high} high-first {high low}} {
        test sc-7.$name "the sizing corners are those at the lowest supply, $name" -body {
            set supplies {low 3.0 high 3.3}
            set corners {}
            foreach which $order {
                dict set corners ss_$which [corner [dict get $supplies $which] ss low 5000]
            }
            dict set corners tt_nominal [corner 3.0 tt nominal 5000]
            lull::sc::SizingCorners $corners
        } -result ss_low
    }

    test sc-7.none {kit data without a slow low-capacitance corner at the lowest supply fail} -body {
        lull::sc::SizingCorners [dict create tt [corner 3.0 tt nominal 5000] ss [corner 3.3 ss low 5000]]
    } -returnCodes error -result {lull::sc: the kit data hold no slow corner at the lowest supply with low capacitance}

    foreach {name order} {cold-first {cold hot} hot-first {hot cold}} {
        test sc-7.deviation-$name "the sizing deviation is the larger of two corners, $name" -body {
            set kit [lull::sc::Kit sky130]
            set real [dict get $kit corners ss_3v0_m40c]
            set resistances {cold 4915 hot 15000}
            set corners {}
            foreach which $order {
                set data $real
                foreach role {sa1 sa2 sb1 sb2} {
                    dict set data switches $role ronw [expr {[dict get $resistances $which] * 5}]
                }
                dict set corners $which $data
            }
            set options {iload 350e-6 fsw 11.2896e6 samples 50 devices {cap_mim_m3_1 cap_mim_m3_2} unit 25}
            set widths {sa1 420 sa2 420 sb1 420 sb2 420}
            set both [lull::sc::SizingDeviation $corners $order $widths 54 36 1.5e-9 $options]
            set hot [lull::sc::SizingDeviation $corners {hot} $widths 54 36 1.5e-9 $options]
            set cold [lull::sc::SizingDeviation $corners {cold} $widths 54 36 1.5e-9 $options]
            list [expr {$both eq $hot}] [lindex $both 1] [expr {[lindex $hot 0] > [lindex $cold 0]}]
        } -result {1 hot 1}
    }

    # Regression figures: the drawn sizes at the row's float give 4.21 % at
    # ss_3v0_125c and 4.03 % at ss_3v0_m40c
    foreach {name order} {hot-first {ss_3v0_125c ss_3v0_m40c} cold-first {ss_3v0_m40c ss_3v0_125c}} {
        test sc-7.deviation-kit-$name "with the kit data the sizing deviation is the larger of the two sizing corners, $name" -body {
            set corners [dict get [lull::sc::Kit sky130] corners]
            set options {iload 350e-6 fsw 11.2896e6 samples 100 devices {cap_mim_m3_1 cap_mim_m3_2} unit 25}
            set widths {sa1 420 sa2 420 sb1 126 sb2 126}
            set both [lull::sc::SizingDeviation $corners $order $widths 54 36 3.5e-9 $options]
            set single {}
            foreach corner $order {
                lappend single [format %.2f [expr {100 * [lindex [lull::sc::SizingDeviation \
                        $corners [list $corner] $widths 54 36 3.5e-9 $options] 0]}]]
            }
            list [format %.2f [expr {100 * [lindex $both 0]}]] [lindex $both 1] [lsort -real $single]
        } -result {4.21 ss_3v0_125c {4.03 4.21}}
    }

    test sc-7.ripple-2pct {sized for a 2 % window, each sizing corner alone holds MID within 1.6 %} -body {
        set result [size -trade {} -ripple 0.02]
        set corners [dict get [lull::sc::Kit sky130] corners]
        set options [dict merge [dict get $result options] {devices {cap_mim_m3_1 cap_mim_m3_2}}]
        set widths [dict get $result switches widths]
        set capacitors [dict get $result capacitors]
        set over {}
        foreach corner [dict get $result sizing] {
            set deviation [lindex [lull::sc::SizingDeviation $corners [list $corner] $widths \
                    [dict get $capacitors cf_units] [dict get $capacitors ch_units] 3.5e-9 $options] 0]
            if {$deviation > [dict get $capacitors target]} {
                lappend over "$corner [format %.2f [expr {100 * $deviation}]] %"
            }
        }
        list [dict get $capacitors cf_units] [dict get $capacitors ch_units] $over
    } -result {198 396 {}}

    puts "sc.test: wiring of an extracted netlist"

    # Subcircuit bodies of a SPICE file as name -> {ports lines}
    proc subcircuits {path} {
        set channel [open $path]
        set lines [split [string tolower [read $channel]] \n]
        close $channel
        set found [dict create]
        foreach line $lines {
            if {[regexp {^\.subckt\s+(\S+)\s+(.*)$} $line -> name ports]} {
                set body {}
            } elseif {[string match .ends* $line]} {
                dict set found $name [list $ports $body]
            } elseif {[string match x* $line]} {
                lappend body $line
            }
        }
        return $found
    }

    # Read each gate of cells/lull_midrail.spice as logic between its two
    # supply nets, with its threshold halfway between them. Its output must
    # have the level that the sizer's table holds in both phases, and each
    # switch that the table turns on must join its drain to its source level.
    test sc-5.levels {the sizer's net levels follow the gates and switches of the schematic} -body {
        variable root
        set levels $lull::sc::netLevels
        set cells [subcircuits [file join $root cells lull_midrail.spice]]
        set wrong {}
        set checked 0
        foreach line [lindex [dict get $cells lull_midrail] 1] {
            set nodes [lrange $line 1 end-1]
            set cell [lindex $line end]
            set known 1
            foreach node $nodes {
                if {![dict exists $levels $node]} {
                    set known 0
                }
            }
            if {!$known} {
                continue
            }
            foreach phase {0 1} {
                set level [lmap node $nodes {lindex [dict get $levels $node] $phase}]
                switch -glob -- $cell {
                    lull_nor2 {
                        lassign $level a b y top bottom
                        set middle [expr {($top + $bottom) / 2.0}]
                        set expected [expr {$a < $middle && $b < $middle ? $top : $bottom}]
                    }
                    lull_inv_* - lull_drv* {
                        lassign $level a y top bottom
                        set expected [expr {$a < ($top + $bottom) / 2.0 ? $top : $bottom}]
                    }
                    lull_half {
                        lassign [dict get $cells lull_half] ports body
                        set map [dict create]
                        foreach port $ports node $nodes {
                            dict set map $port [lindex [dict get $levels $node] $phase]
                        }
                        foreach device $body {
                            lassign $device name drain gate source
                            set on [expr {[string match *pfet* $device]
                                    ? [dict get $map $gate] < [dict get $map $source]
                                    : [dict get $map $gate] > [dict get $map $source]}]
                            incr checked
                            if {$on && [dict get $map $drain] != [dict get $map $source]} {
                                lappend wrong "$name of [lindex $line 0] in phase $phase"
                            }
                        }
                        continue
                    }
                    default {
                        continue
                    }
                }
                incr checked
                if {$y != $expected} {
                    lappend wrong "[lindex $line 0] in phase $phase gives $y, the gate $expected"
                }
            }
        }
        list [expr {$checked >= 60}] $wrong
    } -result {1 {}}

    test sc-5.1 {the wiring reader sorts every capacitor by hand} -body {
        set wiring [lull::sc::Extracted [file join $cases extracted.spice]]
        set energy [dict get $wiring energy]
        list [dict get $wiring capacitors] [dict get $wiring unknown] \
                [format %.3g [dict get $wiring cf]] [format %.3g [dict get $wiring ch]] \
                [format %.3g [dict get $energy flying]] [format %.3g [dict get $energy gates]] \
                [format %.3g [dict get $energy logic]]
    } -result {11 xq 5e-12 3.5e-12 3.9e-13 5e-14 8e-14}

    foreach {name file pattern} {
        missing extracted_none.spice {*extracted netlist * does not exist}
        garbled extracted_garbled.spice {*capacitor line that cannot be read: Cw4 cfa_b VSS one}
        other   extracted_other.spice {*holds no subcircuit lull_midrail}
        empty   extracted_empty.spice {*holds no wiring capacitor*}
    } {
        test sc-5.$name "an extracted netlist that is $name fails and nothing is written" -body {
            set directory [fresh]
            set code [catch {lull::sc {*}$command -extracted [file join $cases $file] -dir $directory} message]
            list $code [string match $pattern $message] [leftovers $directory]
        } -result {1 1 {}}
    }

    # The case netlist holds 5 pF on the flying nets and 3.5 pF on MID; its
    # wiring loss is (0.39 + 0.05 + 0.08) pF x 3.3 V x 3.3 V x 11.2896 MHz = 63.93 uW
    test sc-5.2 {the wiring adds to CF and CH and replaces the bottom-plate estimate} -body {
        set plain [dict get [size] corners tt_3v3_27c]
        set wired [dict get [size -extracted [file join $cases extracted.spice]] corners tt_3v3_27c]
        set sum 0.0
        foreach group {wiring_flying wiring_gates wiring_logic} {
            set sum [expr {$sum + [dict get $wired losses $group]}]
        }
        list [format %.3g [expr {[dict get $wired cf] - [dict get $plain cf]}]] \
                [format %.3g [expr {[dict get $wired ch] - [dict get $plain ch]}]] \
                [dict exists $wired losses plates] [format %.2f [expr {1e6 * $sum}]]
    } -result {5e-12 3.5e-12 0 63.93}

    puts "sc.test: the planted fault ripple_factor_5"

    test sc-6.1 {the planted patch lowers every predicted ripple by more than 30 %} -body {
        set copy [fresh]
        file mkdir $copy
        file copy [file join $root tcl] [file join $root layout] $copy
        exec patch -p1 -d $copy --batch --quiet -i [file join $root tests faults ripple_factor_5.patch]
        set script {
            lappend auto_path [lindex $argv 0]
            package require lull
            set result [lull::sc {*}[lindex $argv 1] -dir [lindex $argv 2]]
            foreach name [dict keys [dict get $result corners]] {
                puts "ripple [dict get $result corners $name loads 1 ripple]"
            }
        }
        set path [file join $copy ripple.tcl]
        set channel [open $path w]
        puts $channel $script
        close $channel
        set arguments [concat $command -trade {{}} -config [list [file join $root signoff lull.toml]]]
        set patched [exec tclsh $path [file join $copy tcl] $arguments [file join $copy out]]
        set clean [size -trade {}]
        set changes {}
        set values [regexp -all -inline -line {^ripple (\S+)$} $patched]
        foreach {- value} $values name [dict keys [dict get $clean corners]] {
            set reference [dict get $clean corners $name loads 1 ripple]
            lappend changes [expr {[percent $value $reference] < -30.0}]
        }
        set changes
    } -result {1 1 1 1}

    # Remove the output folders
    for {set index 1} {$index <= $serial} {incr index} {
        file delete -force [file join [temporaryDirectory] sc-$index]
    }
    cleanupTests
}
namespace delete ::sc::test
