# SKY130 kit data tests

package require tcltest 2.5

namespace eval ::kit::test {
    namespace import ::tcltest::*

    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases kit]
    variable generator [file join $root tcl lull kit generate.tcl]
    variable committed [file join $root tcl lull kit sky130.tcl]
    variable limits [file join $root signoff lull.limits.toml]

    # Load the generator's procedures without running it
    source $generator

    # Give each test its own output folder
    variable serial 0
    proc fresh {} {
        variable serial
        incr serial
        set directory [file join [temporaryDirectory] kit-$serial]
        file delete -force $directory
        return $directory
    }

    # Run the generator into a fresh folder and give its status, output and files
    proc generate {args} {
        variable generator
        set directory [fresh]
        file mkdir $directory
        set out [file join $directory sky130.tcl]
        set status [catch {exec [info nameofexecutable] $generator {*}$args \
                -out $out -work [file join $directory work] 2>@1} output]
        set written [glob -nocomplain -tails -directory $directory sky130.tcl*]
        return [list $status $output $written $out]
    }

    # Load a data file into its own namespace
    proc loadData {path} {
        catch {namespace delete loaded}
        namespace eval loaded [list source $path]
        return [set loaded::data]
    }

    # Read the corner names of a limits file, apart from the generator's reader
    proc cornerNames {path} {
        set channel [open $path]
        set names {}
        set inside 0
        foreach line [split [read $channel] \n] {
            if {[string match {\[*} $line]} {
                set inside [expr {[string trim $line] eq {[[corner]]}}]
            } elseif {$inside && [regexp {^name\s*=\s*"(\w+)"} $line -> name]} {
                lappend names $name
            }
        }
        close $channel
        return $names
    }

    # Compare two numbers within a relative tolerance
    proc within {expected actual tolerance} {
        if {abs($actual - $expected) <= $tolerance * abs($expected)} {
            return ok
        }
        return "$actual, expected $expected"
    }

    # Put stand-in tools first on the path
    proc fakeTools {tools} {
        set directory [file join [temporaryDirectory] fake-[incr ::kit::test::serial]]
        file mkdir $directory
        dict for {name body} $tools {
            set path [file join $directory $name]
            if {[string match /* $body]} {
                file link -symbolic $path $body
                continue
            }
            set channel [open $path w]
            puts $channel "#!/bin/sh\n$body"
            close $channel
            file attributes $path -permissions 0755
        }
        return $directory
    }

    set ngspiceVersion {if [ "$1" = "-v" ]; then echo "** ngspice-45 : Circuit level simulation program"; exit 0; fi}
    set magicVersion {if [ "$1" = "--version" ]; then echo "8.3.629"; exit 0; fi}

    puts "kit: recompute the tt entry in ngspice"

    test kit-1.1 {every figure of the tt entry and the wiring, recomputed, matches the committed file} -body {
        lassign [generate -corner tt_3v3_27c] status output written out
        puts $output
        set fresh [loadData $out]
        set saved [loadData $committed]
        set found {}
        set count 0
        foreach {key value} [dict get $saved wiring] {
            incr count
            if {[set verdict [within $value [dict get $fresh wiring $key] 0.001]] ne "ok"} {
                lappend found wiring.$key $verdict
            }
        }
        foreach group {switches drivers mim} {
            dict for {item values} [dict get $saved corners tt_3v3_27c $group] {
                dict for {key value} $values {
                    if {$key eq "device"} {
                        continue
                    }
                    incr count
                    set actual [dict get $fresh corners tt_3v3_27c $group $item $key]
                    if {[set verdict [within $value $actual 0.001]] ne "ok"} {
                        lappend found $group.$item.$key $verdict
                    }
                }
            }
        }
        list $status [dict keys [dict get $fresh corners]] $count $found
    } -result {0 tt_3v3_27c 25 {}}

    test kit-1.2 {the output says it is generated and by which command} -body {
        set channel [open $committed]
        set head [lrange [split [read $channel] \n] 0 3]
        close $channel
        list [string match "# SKY130 device data for lull::sc" [lindex $head 0]] \
                [string match "*tclsh tcl/lull/kit/generate.tcl)*" [lindex $head 1]] \
                [string match "# Do not edit*" [lindex $head 3]]
    } -result {1 1 1}

    puts "kit: the committed file"

    test kit-2.1 {the committed file has every corner of the limits file in its order} -body {
        set data [loadData $committed]
        expr {[dict keys [dict get $data corners]] eq [cornerNames $limits]}
    } -result 1

    test kit-2.2 {every corner has five switches, two drivers and two MIM layers} -body {
        set data [loadData $committed]
        set shapes {}
        dict for {name corner} [dict get $data corners] {
            lappend shapes [list [dict keys [dict get $corner switches]] \
                    [dict keys [dict get $corner drivers]] [dict keys [dict get $corner mim]]]
        }
        lsort -unique $shapes
    } -result {{{sa1 sa2 sb1 sb1_substrate sb2} {nfet pfet} {cap_mim_m3_1 cap_mim_m3_2}}}

    test kit-2.3 {every figure of the committed file is a positive number} -body {
        set data [loadData $committed]
        set bad {}
        set count 0
        foreach {key value} [dict get $data wiring] {
            incr count
            if {![string is double -strict $value] || !($value > 0)} {
                lappend bad wiring.$key=$value
            }
        }
        dict for {name corner} [dict get $data corners] {
            foreach group {switches drivers mim} {
                dict for {item values} [dict get $corner $group] {
                    foreach {key value} $values {
                        if {$key eq "device"} {
                            continue
                        }
                        incr count
                        if {![string is double -strict $value] || !($value > 0)} {
                            lappend bad $name.$item.$key=$value
                        }
                    }
                }
            }
        }
        list $count $bad
    } -result {94 {}}

    test kit-2.4 {the corner entries repeat the limits file} -body {
        set data [loadData $committed]
        set rows {}
        dict for {name corner} [dict get $data corners] {
            set row $name
            foreach key {process vdd temp res cap} {
                lappend row [dict get $corner $key]
            }
            lappend rows $row
        }
        set rows
    } -result {{tt_3v3_27c tt 3.3 27 nominal nominal} {ss_3v0_125c ss 3.0 125 high low}\
            {ss_3v0_m40c ss 3.0 -40 high low} {ff_3v6_m40c ff 3.6 -40 low high}}

    puts "kit: inputs that must fail and write nothing"

    foreach {name arguments pattern} [list \
        unknown-corner [list -corner nocorner] {*unknown corner nocorner*} \
        missing-limits [list -limits [file join $cases none.toml]] {*limits file *none.toml not found*} \
        garbled-limits [list -limits [file join $cases garbled.toml]] \
                {*garbled.toml:10: cannot read 'vdd = 3.3 V'*} \
        no-vdd [list -limits [file join $cases no_vdd.toml]] {*no_vdd.toml:13: corner ss_3v0_125c has no vdd*} \
        wrong-kit [list -limits [file join $cases nokit.toml]] {*limits are for kit nokit, not sky130*} \
        unknown-option [list -samples 3] {*unknown option -samples*} \
    ] {
        test kit-3.$name "the generator refuses $name" -body {
            lassign [generate {*}$arguments] status output written
            list $status [string match $pattern $output] $written
        } -result {1 1 {}}
    }

    puts "kit: tools that fail"

    # Stand-ins come alone on the path or ahead of the real tools
    foreach {name path tools pattern} [list \
        no-ngspice alone {} {*ngspice not found on PATH*} \
        no-magic alone [list ngspice [auto_execok ngspice]] {*magic not found on PATH*} \
        ngspice-exit first [list ngspice "$ngspiceVersion\nexit 3"] \
                {*corner tt_3v3_27c MOS: ngspice failed (exit status 3), log in *mos.log*} \
        ngspice-unmeasured first [list ngspice "$ngspiceVersion\necho 'ERROR kit: charge_sa1_qg not measured'\nexit 1"] \
                {*MOS: ngspice failed (exit status 1, 'ERROR kit: charge_sa1_qg not measured')*} \
        ngspice-error first [list ngspice "$ngspiceVersion\necho 'Error: unknown subckt'"] \
                {*corner tt_3v3_27c MOS: ngspice reports 'Error: unknown subckt'*} \
        ngspice-silent first [list ngspice "$ngspiceVersion\nexit 0"] \
                {*corner tt_3v3_27c MOS: figure sa1_ronw was not printed*} \
        magic-silent first [list magic "$magicVersion\nexit 0"] {*Magic wrote no *kit_m3.ext*} \
        ngspice-no-version first [list ngspice "exit 0"] {*ngspice -v printed no version*} \
        magic-no-version first [list magic "echo 'Magic layout system'"] \
                {*magic --version printed no version*} \
    ] {
        test kit-3.$name "the generator fails on $name" -setup {
            set saved $::env(PATH)
            set ::env(PATH) [fakeTools $tools]
            if {$path eq "first"} {
                append ::env(PATH) : $saved
            }
        } -body {
            lassign [generate -corner tt_3v3_27c] status output written
            list $status [string match $pattern $output] $written
        } -cleanup {
            set ::env(PATH) $saved
        } -result {1 1 {}}
    }

    puts "kit: reading the printed figures"

    foreach {name text pattern} {
        present   "a = 1.5e-15\nb = 2" {a 1.5e-15 b 2}
        last      "a = 3\nb = 2\na = 1.5e-15" {a 1.5e-15 b 2}
        smallest  "a = 1e-300\nb = 2" {a 1e-300 b 2}
        zero      "a = 0\nb = 2" {*figure a is 0, not positive}
        negative  "a = -1e+30\nb = 2" {*figure a is -1e+30, not positive}
        missing   "b = 2" {*figure a was not printed}
        text      "a = none\nb = 2" {*figure a reads 'none', not a number}
        nan       "a = nan\nb = 2" {*figure a reads 'nan', not a number}
        trailing  "a = 1 from= 0\nb = 2" {*figure a was not printed}
        error     "a = 1\nb = 2\nError: no such vector x" {*reports 'Error: no such vector x'}
        unmeasured "ERROR kit: charge_a not measured" {*reports 'ERROR kit: charge_a not measured'}
        aborted   "a = 1\nb = 2\nsimulation(s) aborted" {*reports 'simulation(s) aborted'}
    } {
        set code [expr {[string match {a *} $pattern] ? 0 : 1}]
        test kit-4.$name "a run printing $name figures" -body {
            set status [catch {::lull::kit::generate::ReadFigures $text {a b} test} result]
            list $status $result
        } -match glob -result [list $code $pattern]
    }

    test kit-4.solve {area and perimeter come back from two shapes, a 10 by 10 and a 6 by 30 fail} -body {
        set shapes [list [list 10000 400 [expr {10000 * 2e-15 + 400 * 3e-17}]] \
                [list 4000 820 [expr {4000 * 2e-15 + 820 * 3e-17}]]]
        lassign [::lull::kit::generate::Solve $shapes test] area perimeter
        set status [catch {::lull::kit::generate::Solve {{100 40 1} {180 72 2}} test} message]
        list [within 2e-15 $area 1e-12] [within 3e-17 $perimeter 1e-12] $status $message
    } -result {ok ok 1 {test: the two shapes have the same ratio of area to perimeter}}

    test kit-4.negative-perimeter {a solved capacitance that is not positive fails} -body {
        set shapes [list [list 10000 400 [expr {10000 * 2e-15 - 400 * 1e-19}]] \
                [list 4000 820 [expr {4000 * 2e-15 - 820 * 1e-19}]]]
        set status [catch {::lull::kit::generate::Solve $shapes test} message]
        list $status $message
    } -match glob -result {1 {test: perimeter capacitance is -*, not positive}}

    puts "kit: corner blocks of a limits file"

    foreach {name file pattern} {
        process      corner_process.toml     {*:11: corner ss_3v0_125c: process 'sss' is not one of tt, ss, ff, sf, fs}
        vdd-zero     corner_vdd_zero.toml    {*:11: corner ss_3v0_125c: vdd must be positive}
        res          corner_res.toml         {*:11: corner ss_3v0_125c: res 'highest' is not one of nominal, high, low}
        cap          corner_cap.toml         {*:11: corner ss_3v0_125c: cap 'mid' is not one of nominal, high, low}
        name         corner_name.toml        {*:11: corner name 'ss 3v0' is not a plain word in quotes}
        name-number  corner_name_number.toml {*:11: corner name '125' is not a plain word in quotes}
        temp-text    corner_temp_text.toml   {*:15: corner ss_3v0_125c: temp must be a number, got 'hot'}
        twice        corner_twice.toml       {*:11: corner tt_3v3_27c is defined twice}
        key-twice    corner_key_twice.toml   {*:16: temp is given twice in one corner}
        value        corner_value.toml       {*:14: 'nan' is neither a quoted text nor a number}
        header       corner_header.toml      {*:11: garbled table header '\[\[corner\]'}
        header-tail  corner_header_tail.toml {*:11: garbled table header '\[corner\]\]'}
        none         corner_none.toml        {*corner_none.toml: no \[\[corner\]\] block}
    } {
        test kit-6.$name "a limits file whose corner is $name fails" -body {
            set status [catch {::lull::kit::generate::ReadCorners [file join $cases $file]} message]
            list $status $message
        } -match glob -result [list 1 $pattern]
    }

    test kit-6.edges {a corner at the edges of each check is taken} -body {
        set corners [::lull::kit::generate::ReadCorners [file join $cases corner_edges.toml]]
        dict get $corners ss_3v0_125c
    } -result {name ss_3v0_125c res nominal cap high process fs vdd 1e-3 temp -273}

    puts "kit: metal3 extraction read back"

    # Magic stand-in that leaves one .ext file where the generator expects it
    proc metal3 {file} {
        set saved $::env(PATH)
        set ::env(PATH) [fakeTools [list magic "cp '$file' kit_m3.ext"]]:$saved
        set status [catch {::lull::kit::generate::Metal3 [fresh]} result]
        set ::env(PATH) $saved
        return [list $status $result]
    }

    # Extract the generator's two metal3 shapes in Magic once, for the copies below
    set extracted [fresh]
    set status [catch {::lull::kit::generate::Metal3 $extracted} wiring]

    test kit-7.real {Magic gives 12.37 aF/um2 and 40.99 aF/um for metal3} -body {
        list $status [lmap value $wiring {format %.4g $value}]
    } -result {0 {1.237e-17 4.099e-17}}

    # Copies of that output with one line changed: a pattern and its replacement
    foreach {name from to pattern} {
        zero    {(?n)^(node "square" \S+) \S+ } {\1 0 }
                {Magic: node square has capacitance '0' in *kit_m3.ext}
        text    {(?n)^(node "square" \S+) \S+ } {\1 1.4e5x }
                {Magic: node square has capacitance '1.4e5x' in *kit_m3.ext}
        no-node {(?n)^node "strip" .*\n} {}
                {Magic: no single node strip in *kit_m3.ext}
        twice   {(?n)^(node "strip" .*\n)} {\1\1}
                {Magic: no single node strip in *kit_m3.ext}
        scale   {(?n)^(scale \S+) \S+ } {\1 0 }
                {Magic: unreadable scale line in *kit_m3.ext}
    } {
        test kit-7.$name "a Magic output whose node or scale line is $name fails" -body {
            set text [::lull::kit::generate::ReadText [file join $extracted kit_m3.ext]]
            if {[regsub $from $text $to text] != 1} {
                error "the pattern of $name matches no line of the extracted file"
            }
            set copy [file join [fresh] kit_m3.ext]
            file mkdir [file dirname $copy]
            ::lull::kit::generate::WriteText $copy $text
            metal3 $copy
        } -match glob -result [list 1 $pattern]
    }

    puts "kit: sanity of the committed figures"

    test kit-5.1 {the substrate body raises the SB1 resistance at ss_3v0_m40c} -body {
        set switches [dict get [loadData $committed] corners ss_3v0_m40c switches]
        expr {[dict get $switches sb1_substrate ronw] > [dict get $switches sb1 ronw]}
    } -result 1

    test kit-5.2 {SA1 and SA2 agree within 1 % at every corner} -body {
        set found {}
        dict for {name corner} [dict get [loadData $committed] corners] {
            set sa1 [dict get $corner switches sa1 ronw]
            set sa2 [dict get $corner switches sa2 ronw]
            lappend found $name [within $sa1 $sa2 0.01]
        }
        set found
    } -result {tt_3v3_27c ok ss_3v0_125c ok ss_3v0_m40c ok ff_3v6_m40c ok}

    # Remove the run folders
    foreach directory [glob -nocomplain -directory [temporaryDirectory] kit-* fake-*] {
        file delete -force $directory
    }
    cleanupTests
}
namespace delete ::kit::test
