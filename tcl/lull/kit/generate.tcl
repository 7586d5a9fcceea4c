# SKY130 kit data generator

package require Tcl 8.6

namespace eval ::lull::kit::generate {
    variable root [file dirname [file dirname [file dirname [file dirname \
            [file normalize [info script]]]]]]
    variable script tcl/lull/kit/generate.tcl

    # one finger as the layout draws it
    variable width 21
    variable finger {W=21 L=0.5 ad=3.045 as=3.045 pd=21.29 ps=21.29}

    variable processes {tt ss ff sf fs}
    variable levels {nominal high low}

    # Only the cap parameters of a section reach the MIM model, so MIM data
    # take the section that carries the corner's capacitance, whatever the
    # FET corner. Those sections are tt with typical FETs.
    variable mimSections {nominal tt low hl high lh}

    # switch roles: device, source, body, gate off, gate on, plate when on,
    # plate swing with the gate off
    variable switches {
        sa1           {pfet vdd  vdd  vdd  half vdd-vds  vdd  half}
        sa2           {pfet half half half 0    half-vds half 0}
        sb1           {nfet half half half vdd  half+vds half vdd}
        sb1_substrate {nfet half 0    half vdd  half+vds half vdd}
        sb2           {nfet 0    0    0    half vds      0    half}
    }

    # drivers: source, body, gate off, gate on, drain swing with the gate off
    variable drivers {
        nfet {0   0   0   vdd 0   vdd}
        pfet {vdd vdd vdd 0   vdd 0}
    }

    # MIM squares in um
    variable mimSizes {large 25 small 12.5}

    # metal3 shapes in um: x0 y0 x1 y1
    variable shapes {
        square {0 0 100 100}
        strip  {300 0 700 10}
    }
}

# Read the [[corner]] blocks of a limits file
proc ::lull::kit::generate::ReadCorners {path} {
    if {![file isfile $path]} {
        return -code error "limits file $path not found"
    }
    set text [ReadText $path]

    # Collect key = "text" and key = number in each corner block
    set blocks {}
    set inside 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string match #* $line]} {
            continue
        }
        if {[string match {\[*} $line]} {
            if {$line eq {[[corner]]}} {
                lappend blocks $number {}
                set inside 1
            } elseif {[regexp {^(\[[A-Za-z_][\w.]*\]|\[\[[A-Za-z_][\w.]*\]\])$} $line]} {
                set inside 0
            } else {
                return -code error "$path:$number: garbled table header '$line'"
            }
            continue
        }
        if {!$inside} {
            if {[regexp {^kit\s*=\s*"([^"]*)"} $line -> kit] && $kit ne "sky130"} {
                return -code error "$path:$number: the limits are for kit $kit, not sky130"
            }
            continue
        }
        if {![regexp {^([A-Za-z_]\w*)\s*=\s*("[^"]*"|[^\s#"]+)\s*(#.*)?$} $line -> key value]} {
            return -code error "$path:$number: cannot read '$line' in a \[\[corner\]\] block"
        }
        if {[string index $value 0] eq "\""} {
            set value [list text [string range $value 1 end-1]]
        } elseif {[Finite $value]} {
            set value [list number $value]
        } else {
            return -code error "$path:$number: '$value' is neither a quoted text nor a number"
        }
        set block [lindex $blocks end]
        if {[dict exists $block $key]} {
            return -code error "$path:$number: $key is given twice in one corner"
        }
        dict set block $key [list {*}$value $number]
        lset blocks end $block
    }

    # Check each block
    if {[llength $blocks] == 0} {
        return -code error "$path: no \[\[corner\]\] block"
    }
    set corners [dict create]
    foreach {start block} $blocks {
        set corner [CheckCorner $path $start $block]
        set name [dict get $corner name]
        if {[dict exists $corners $name]} {
            return -code error "$path:$start: corner $name is defined twice"
        }
        dict set corners $name $corner
    }
    return $corners
}

# Check one corner block and give its values
proc ::lull::kit::generate::CheckCorner {path start block} {
    variable processes
    variable levels

    set label "corner at line $start"
    if {[dict exists $block name]} {
        lassign [dict get $block name] kind name
        if {$kind ne "text" || ![regexp {^\w+$} $name]} {
            return -code error "$path:$start: corner name '$name' is not a plain word in quotes"
        }
        set label "corner $name"
    }
    foreach key {name process vdd temp} {
        if {![dict exists $block $key]} {
            return -code error "$path:$start: $label has no $key"
        }
    }

    set corner [dict create name $name res nominal cap nominal]
    foreach {key want} {process text vdd number temp number res text cap text} {
        if {![dict exists $block $key]} {
            continue
        }
        lassign [dict get $block $key] kind value line
        if {$kind ne $want} {
            return -code error "$path:$line: $label: $key must be a $want, got '$value'"
        }
        dict set corner $key $value
    }
    if {[dict get $corner process] ni $processes} {
        return -code error "$path:$start: $label: process '[dict get $corner process]' is\
                not one of [join $processes {, }]"
    }
    if {!([dict get $corner vdd] > 0)} {
        return -code error "$path:$start: $label: vdd must be positive"
    }
    foreach key {res cap} {
        if {[dict get $corner $key] ni $levels} {
            return -code error "$path:$start: $label: $key '[dict get $corner $key]' is\
                    not one of [join $levels {, }]"
        }
    }
    return $corner
}

# Tell whether a text is a finite number
proc ::lull::kit::generate::Finite {text} {
    if {![string is double -strict $text]} {
        return 0
    }
    return [expr {![catch {expr {abs($text) < Inf}} finite] && $finite}]
}

# Give the rail node of a level
proc ::lull::kit::generate::Node {level} {
    return [dict get {vdd vdd half mid 0 0} $level]
}

# Give a level as a deck value
proc ::lull::kit::generate::Level {level} {
    if {$level eq "0"} {
        return 0
    }
    return "{$level}"
}

# Give a PWL ramp over 1 ns
proc ::lull::kit::generate::Ramp {from to} {
    return "PWL(0 [Level $from] 1n [Level $to])"
}

# Give the control lines that stop on a figure left unmeasured
proc ::lull::kit::generate::Unmeasured {names} {
    return [list "* stop on any figure left unmeasured" "let missing = 0" \
            "foreach figure $names" \
            "  if \$figure lt -1e29" \
            "    echo \"ERROR kit: \$figure not measured\"" \
            "    let missing = missing + 1" \
            "  end" "end" \
            "if missing gt 0" "  quit 1" "end"]
}

# Write the MOS deck of a corner and give its figure names
proc ::lull::kit::generate::MosDeck {corner path} {
    variable switches
    variable drivers
    variable width
    variable finger

    set lines {}
    lappend lines "SKY130 switch and driver data at [dict get $corner name]" ""
    lappend lines ".lib [LibraryFile] [dict get $corner process]"
    lappend lines ".temp [dict get $corner temp]" ""
    lappend lines ".param vdd=[dict get $corner vdd] half={vdd/2} vds=50m"
    lappend lines ".csparam width=$width" ".csparam vds={vds}" ""
    lappend lines "* one finger of each type"
    foreach type {nfet pfet} {
        lappend lines ".subckt ${type}_finger d g s b" \
                "X1 d g s b sky130_fd_pr__${type}_g5v0d10v5 $finger" ".ends"
    }
    lappend lines "" "* rails" "Vdd vdd 0 {vdd}" "Vmid mid 0 {half}"

    set figures {}
    set charges {}
    set currents {}
    dict for {role row} $switches {
        lassign $row type source body off on plate from to
        set s [Node $source]
        set b [Node $body]
        lappend lines "" "* $role, $type with source at $source and body at $body"
        lappend lines "X${role}_ron ${role}_ron_d ${role}_ron_g $s $b ${type}_finger"
        lappend lines "V${role}_ron_g ${role}_ron_g 0 [Level $on]"
        lappend lines "V${role}_ron_d ${role}_ron_d 0 [Level $plate]"
        lappend lines "X${role}_qg $s ${role}_qg_g $s $b ${type}_finger"
        lappend lines "V${role}_qg_g ${role}_qg_g 0 [Ramp $off $on]"
        lappend lines "X${role}_qd ${role}_qd_d [Node $off] $s $b ${type}_finger"
        lappend lines "V${role}_qd_d ${role}_qd_d 0 [Ramp $from $to]"
        lappend currents ${role}_ronw v${role}_ron_d
        lappend charges ${role}_qg v${role}_qg_g ${role}_qd v${role}_qd_d
        lappend figures ${role}_ronw ${role}_qg ${role}_qd
    }
    dict for {type row} $drivers {
        lassign $row source body off on from to
        set s [Node $source]
        set b [Node $body]
        set role driver_$type
        lappend lines "" "* $type driver with source and body at $source"
        lappend lines "X${role}_qg $s ${role}_qg_g $s $b ${type}_finger"
        lappend lines "V${role}_qg_g ${role}_qg_g 0 [Ramp $off $on]"
        lappend lines "X${role}_qd ${role}_qd_d [Node $off] $s $b ${type}_finger"
        lappend lines "V${role}_qd_d ${role}_qd_d 0 [Ramp $from $to]"
        lappend charges ${role}_qg v${role}_qg_g ${role}_qd v${role}_qd_d
        lappend figures ${role}_qg ${role}_qd
    }

    lappend lines "" ".control" "set numdgt=10" "tran 0.2p 10n 0 1p" ""
    lappend lines "* mark every figure unmeasured"
    lappend lines "* A meas that fails leaves its vector untouched, so these values show it."
    foreach {figure source} $currents {
        lappend lines "let $figure = -1e30"
    }
    foreach {figure source} $charges {
        lappend lines "let charge_$figure = -1e30"
    }
    lappend lines "" "* on-resistance from the operating point at t = 0"
    foreach {figure source} $currents {
        lappend lines "let $figure = vds*width/abs(i($source)\[0\])"
    }
    lappend lines "" "* charge delivered by each ramped source"
    foreach {figure source} $charges {
        lappend lines "meas tran charge_$figure integ i($source) from=0 to=10n > /dev/null"
    }
    set names {}
    foreach {figure source} $currents {
        lappend names $figure
    }
    foreach {figure source} $charges {
        lappend names charge_$figure
    }
    lappend lines "" {*}[Unmeasured $names] ""
    lappend lines "* print the figures per um of width"
    foreach {figure source} $charges {
        lappend lines "let $figure = abs(charge_$figure)/width"
    }
    foreach figure $figures {
        lappend lines "print $figure"
    }
    lappend lines ".endc" "" ".end"

    WriteText $path [join $lines \n]\n
    return $figures
}

# Write the MIM deck of a corner and give its figure names
proc ::lull::kit::generate::MimDeck {corner path} {
    variable mimSections
    variable mimSizes

    set section [dict get $mimSections [dict get $corner cap]]
    set lines {}
    lappend lines "SKY130 MIM capacitance at [dict get $corner name]" ""
    lappend lines "* [dict get $corner cap] capacitance from section $section"
    lappend lines "* The MIM model reads only the cap parameters of the section."
    lappend lines ".lib [LibraryFile] $section"
    lappend lines ".temp [dict get $corner temp]"

    set figures {}
    foreach layer {1 2} {
        lappend lines "" "* cap_mim_m3_$layer squares"
        foreach {size side} $mimSizes {
            set name mim${layer}_$size
            lappend lines "V$name ${name}_top 0 dc 0 ac 1"
            lappend lines "X$name ${name}_top 0 sky130_fd_pr__cap_mim_m3_$layer W=$side L=$side"
            lappend figures c_$name
        }
    }

    lappend lines "" ".control" "set numdgt=10" "ac lin 1 1e6 1e6" ""
    lappend lines "* mark every figure unmeasured"
    foreach figure $figures {
        lappend lines "let $figure = -1e30"
    }
    lappend lines "" "* capacitance from the current at 1 MHz"
    foreach figure $figures {
        set name [string range $figure 2 end]
        lappend lines "let $figure = abs(imag(i(v$name)))/(2*pi*1e6)"
    }
    lappend lines "" {*}[Unmeasured $figures] ""
    lappend lines "* print the figures"
    foreach figure $figures {
        lappend lines "print $figure"
    }
    lappend lines ".endc" "" ".end"

    WriteText $path [join $lines \n]\n
    return $figures
}

# Give the combined model library of the kit
proc ::lull::kit::generate::LibraryFile {} {
    return [file join [KitRoot] sky130A libs.tech combined sky130.lib.spice]
}

# Give the kit folder, PDK_ROOT or /opt/pdk
proc ::lull::kit::generate::KitRoot {} {
    if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""} {
        return $::env(PDK_ROOT)
    }
    return /opt/pdk
}

# Read a whole file
proc ::lull::kit::generate::ReadText {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Write text to a file
proc ::lull::kit::generate::WriteText {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Run one deck in its folder and give its log
proc ::lull::kit::generate::RunSpice {deck label} {
    set directory [file dirname $deck]
    set log [file rootname $deck].log
    file delete -force $log

    # Run from the deck's folder with a .spiceinit of its own
    # ngspice takes two threads unless num_threads says otherwise, and it
    # does not read OMP_NUM_THREADS.
    WriteText [file join $directory .spiceinit] "set num_threads=1\n"
    set here [pwd]
    cd $directory
    set status [catch {exec ngspice -b [file tail $deck] >& $log} message options]
    cd $here
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set message "exit status [lindex $code 2]"
        }
        if {[file isfile $log]} {
            set line [ErrorLine [ReadText $log]]
            if {$line ne ""} {
                append message ", '$line'"
            }
        }
        return -code error "$label: ngspice failed ($message), log in $log"
    }
    return [ReadText $log]
}

# Give the first error line of a log, or nothing
proc ::lull::kit::generate::ErrorLine {text} {
    foreach line [split $text \n] {
        if {[regexp -nocase {^\W*(stderr\s+)?error\M} $line]
                || [regexp -nocase {aborted|timestep too small|singular matrix} $line]} {
            return [string trim $line]
        }
    }
    return ""
}

# Read the figures a run printed, each one present and positive
proc ::lull::kit::generate::ReadFigures {text names label} {
    set line [ErrorLine $text]
    if {$line ne ""} {
        return -code error "$label: ngspice reports '$line'"
    }
    set figures [dict create]
    foreach name $names {
        set found [regexp -all -inline -line "^$name = (\\S*)\\s*\$" $text]
        if {[llength $found] == 0} {
            return -code error "$label: figure $name was not printed"
        }
        set value [lindex $found end]
        if {![Finite $value]} {
            return -code error "$label: figure $name reads '$value', not a number"
        }
        if {!($value > 0)} {
            return -code error "$label: figure $name is $value, not positive"
        }
        dict set figures $name $value
    }
    return $figures
}

# Solve C = area * a + perimeter * p from two shapes
proc ::lull::kit::generate::Solve {shapes label} {
    lassign $shapes first second
    lassign $first a1 p1 c1
    lassign $second a2 p2 c2
    set determinant [expr {double($a1) * $p2 - double($a2) * $p1}]
    if {$determinant == 0} {
        return -code error "$label: the two shapes have the same ratio of area to perimeter"
    }
    set area [expr {($c1 * $p2 - $c2 * $p1) / $determinant}]
    set perimeter [expr {($a1 * $c2 - $a2 * $c1) / $determinant}]
    foreach name {area perimeter} {
        set value [set $name]
        if {!($value > 0)} {
            return -code error "$label: $name capacitance is $value, not positive"
        }
    }
    return [list $area $perimeter]
}

# Extract two metal3 shapes in Magic and give area and perimeter capacitance
proc ::lull::kit::generate::Metal3 {directory} {
    variable shapes

    set rcfile [file join [KitRoot] sky130A libs.tech magic sky130A.magicrc]
    if {![file isfile $rcfile]} {
        return -code error "Magic: rc file $rcfile not found"
    }
    file mkdir $directory
    set ext [file join $directory kit_m3.ext]
    set log [file join $directory magic.log]
    file delete -force $ext $log

    # Write the script
    set lines [list "crashbackups stop" "drc off" "load kit_m3 -silent"]
    dict for {name box} $shapes {
        lassign $box x0 y0 x1 y1
        lappend lines "box values ${x0}um ${y0}um ${x1}um ${y1}um" "paint metal3" \
                "label $name c metal3"
    }
    lappend lines "extract path ." "extract all" "quit -noprompt"
    set script [file join $directory m3.tcl]
    WriteText $script [join $lines \n]\n

    # Magic exits 0 after an error in its script, so the .ext file is checked
    set here [pwd]
    cd $directory
    set status [catch {exec magic -dnull -noconsole -rcfile $rcfile m3.tcl \
            < /dev/null >& magic.log} message]
    cd $here
    if {$status} {
        return -code error "Magic failed ($message), log in $log"
    }
    if {![file isfile $ext]} {
        return -code error "Magic wrote no $ext, log in $log"
    }
    set text [ReadText $ext]

    # Read each node's capacitance, given in attofarad times cscale
    set cscale 1
    set scales [regexp -all -inline -line {^scale\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $text]
    if {[llength $scales] > 0} {
        set cscale [lindex $scales 2]
        if {![Finite $cscale] || !($cscale > 0)} {
            return -code error "Magic: unreadable scale line in $ext"
        }
    }
    set measured {}
    dict for {name box} $shapes {
        set nodes [regexp -all -inline -line "^node \"$name\" (\\S+) (\\S+) " $text]
        if {[llength $nodes] != 3} {
            return -code error "Magic: no single node $name in $ext"
        }
        set capacitance [lindex $nodes 2]
        if {![Finite $capacitance] || !($capacitance > 0)} {
            return -code error "Magic: node $name has capacitance '$capacitance' in $ext"
        }
        lassign $box x0 y0 x1 y1
        set area [expr {($x1 - $x0) * ($y1 - $y0)}]
        set perimeter [expr {2 * (($x1 - $x0) + ($y1 - $y0))}]
        lappend measured [list $area $perimeter [expr {$capacitance * $cscale * 1e-18}]]
    }
    return [Solve $measured "Magic metal3"]
}

# Give the version line of a tool
proc ::lull::kit::generate::Version {tool} {
    switch -- $tool {
        ngspice {
            catch {exec ngspice -v 2>@1} text
            if {![regexp -line {(ngspice-\S+.*?)\s*$} $text -> line]} {
                return -code error "ngspice -v printed no version"
            }
            return $line
        }
        magic {
            catch {exec magic --version < /dev/null 2>@1} text
            if {![regexp {\m(\d+\.\d+\.\d+)\M} $text -> line]} {
                return -code error "magic --version printed no version"
            }
            return $line
        }
    }
}

# Measure one corner
proc ::lull::kit::generate::Corner {corner work} {
    variable switches
    variable drivers
    variable mimSizes
    variable mimSections

    set name [dict get $corner name]
    set directory [file join $work $name]
    file mkdir $directory
    set summary "[dict get $corner process], [dict get $corner vdd] V, [dict get $corner temp] C"

    # MOS switches and drivers
    set deck [file join $directory mos.sp]
    set names [MosDeck $corner $deck]
    puts "kit: $name MOS at $summary ($deck)"
    flush stdout
    set mos [ReadFigures [RunSpice $deck "corner $name MOS"] $names "corner $name MOS"]

    # MIM layers
    set deck [file join $directory mim.sp]
    set names [MimDeck $corner $deck]
    set section [dict get $mimSections [dict get $corner cap]]
    puts "kit: $name MIM at [dict get $corner cap] capacitance, section $section ($deck)"
    flush stdout
    set mim [ReadFigures [RunSpice $deck "corner $name MIM"] $names "corner $name MIM"]

    # Collect the entry
    set entry [dict create process [dict get $corner process] vdd [dict get $corner vdd] \
            temp [dict get $corner temp] res [dict get $corner res] cap [dict get $corner cap]]
    dict for {role row} $switches {
        set type [lindex $row 0]
        dict set entry switches $role [list device ${type}_g5v0d10v5 \
                ronw [dict get $mos ${role}_ronw] qg [dict get $mos ${role}_qg] \
                qd [dict get $mos ${role}_qd]]
    }
    foreach type [dict keys $drivers] {
        dict set entry drivers $type [list device ${type}_g5v0d10v5 \
                qg [dict get $mos driver_${type}_qg] qd [dict get $mos driver_${type}_qd]]
    }
    foreach layer {1 2} {
        set shapes {}
        foreach {size side} $mimSizes {
            lappend shapes [list [expr {$side * $side}] [expr {4 * $side}] \
                    [dict get $mim c_mim${layer}_$size]]
        }
        lassign [Solve $shapes "corner $name cap_mim_m3_$layer"] area perimeter
        dict set entry mim cap_mim_m3_$layer [list area $area perimeter $perimeter]
    }
    return $entry
}

# Round the numbers of a key and value list to 5 digits
proc ::lull::kit::generate::Rounded {pairs} {
    set result {}
    foreach {key value} $pairs {
        if {[string is double -strict $value]} {
            set value [format %.5g $value]
        }
        lappend result $key $value
    }
    return $result
}

# Format the data file
proc ::lull::kit::generate::Format {command versions wiring entries} {
    variable script

    lassign $versions ngspice magic
    regexp {ngspice-\S+} $ngspice release
    set lines {}
    lappend lines "# SKY130 device data for lull::sc"
    lappend lines "# Generated by $script ($command) from"
    lappend lines "# $release runs on libs.tech/combined/sky130.lib.spice and one Magic extraction."
    lappend lines "# Do not edit; run the generator again instead." ""
    lappend lines "set data \{" "    kit sky130"
    lappend lines "    generator [list [list script $script ngspice $ngspice magic $magic]]"
    lappend lines "    wiring [list [Rounded $wiring]]"
    lappend lines "    corners \{"
    dict for {name entry} $entries {
        lappend lines "        $name \{"
        set head {}
        foreach key {process vdd temp res cap} {
            lappend head $key [dict get $entry $key]
        }
        lappend lines "            $head"
        foreach group {switches drivers mim} {
            lappend lines "            $group \{"
            dict for {key values} [dict get $entry $group] {
                lappend lines "                $key [list [Rounded $values]]"
            }
            lappend lines "            \}"
        }
        lappend lines "        \}"
    }
    lappend lines "    \}" "\}"
    return [join $lines \n]\n
}

# Write a file whole or not at all
proc ::lull::kit::generate::WriteWhole {path text} {
    file mkdir [file dirname $path]
    set partial $path.partial
    if {[catch {WriteText $partial $text; file rename -force $partial $path} message]} {
        file delete -force $partial
        return -code error "cannot write $path: $message"
    }
}

# Run the generator
proc ::lull::kit::generate::Main {arguments} {
    variable root
    variable script

    # Read the options
    set options [dict create -corner {} -out tcl/lull/kit/sky130.tcl -work build/kit \
            -limits signoff/lull.limits.toml]
    if {[llength $arguments] % 2 != 0} {
        return -code error "option [lindex $arguments end] has no value"
    }
    foreach {name value} $arguments {
        if {![dict exists $options $name]} {
            return -code error "unknown option $name (expected -corner, -out, -work or -limits)"
        }
        dict set options $name $value
    }

    # Take relative paths from the repository root
    foreach name {-out -work -limits} {
        dict set options $name [file normalize [file join $root [dict get $options $name]]]
    }

    # Pick the corners
    set corners [ReadCorners [dict get $options -limits]]
    set wanted [dict get $options -corner]
    if {$wanted ne ""} {
        if {![dict exists $corners $wanted]} {
            return -code error "unknown corner $wanted (the limits file has\
                    [join [dict keys $corners] {, }])"
        }
        set corners [dict create $wanted [dict get $corners $wanted]]
    }

    # Check the tools and the kit
    foreach tool {ngspice magic} {
        if {[auto_execok $tool] eq ""} {
            return -code error "$tool not found on PATH"
        }
    }
    if {![file isfile [LibraryFile]]} {
        return -code error "model library [LibraryFile] not found"
    }
    set versions [list [Version ngspice] [Version magic]]

    # Extract the metal3 capacitance
    set work [dict get $options -work]
    puts "kit: metal3 capacitance by Magic [lindex $versions 1] extraction ([file join $work magic])"
    flush stdout
    lassign [Metal3 [file join $work magic]] m3Area m3Perimeter
    set wiring [list m3_area $m3Area m3_perimeter $m3Perimeter]

    # Measure each corner
    set entries [dict create]
    dict for {name corner} $corners {
        dict set entries $name [Corner $corner $work]
    }

    # Write the data file
    set command [join [concat [list tclsh $script] $arguments]]
    set out [dict get $options -out]
    WriteWhole $out [Format $command $versions $wiring $entries]
    puts "kit: wrote $out"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::lull::kit::generate::Main $::argv} message]} {
        puts stderr "generate.tcl: $message"
        exit 1
    }
}
