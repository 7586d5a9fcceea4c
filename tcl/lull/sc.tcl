# Switched-capacitor converter sizer

namespace eval lull::sc {
    namespace path ::lull

    # Most column steps of either capacitor that the search tries
    variable limitSteps 32

    # Figures that the sizer predicts and the bench measures of each
    variable measures {
        droop midlevel.mid_avg_mv ripple midlevel.ripple_mv deviation midlevel.mid_dev_pct
        efficiency midlevel.eff_pct noload_current noload.idd_ua
    }

    # Array plans already made, by their sizes
    variable plans [dict create]
    namespace import ::math::linearalgebra::matmul ::math::linearalgebra::solveGauss

    # Level of each named net of lull_midrail in phase a (half A from VDD to
    # MID, CLK low) and phase b, as a fraction of VDD
    variable netLevels {
        vdd {1 1} vss {0 0} mid {0.5 0.5}
        cfa_t {1 0.5} cfa_b {0.5 0} cfb_t {0.5 1} cfb_b {0 0.5}
        ga1a {0.5 1} ga2a {0 0.5} gb1a {0.5 1} gb2a {0 0.5}
        ga1b {1 0.5} ga2b {0.5 0} gb1b {1 0.5} gb2b {0.5 0}
        clk {0 1} ckb {1 0} ck {0 1}
        p1n {1 0} p1x {0 1} p1 {1 0} p1b {0 1}
        p2n {0 1} p2x {1 0} p2 {0 1} p2b {1 0}
        d10 {0 1} d11 {1 0} d12 {0 1} p1d {1 0}
        d20 {1 0} d21 {0 1} d22 {1 0} p2d {0 1}
    }
}

# Charge-flow model of the interleaved 2:1 ladder
#
# The state is the voltage across each flying capacitor, MID and the time
# integral of MID. In each interval the ladder is a linear RC network fed by
# VDD and the load, so the exponential of its matrix, bordered by the source
# column, steps the state exactly. The periodic steady state follows from the
# map over one period. Half A starts with SA1 and SA2 on, half B with SB1 and
# SB2 on, and every switch is off for tfloat at each edge.
proc lull::sc::Ladder {parameters} {
    dict with parameters {}
    set period [expr {1.0 / $fsw}]
    set on [expr {$period / 2.0 - $tfloat}]
    if {!($on > 0.0)} {
        return -code error "the float time $tfloat s leaves no on time in a half period"
    }
    set ra [expr {$rsa1 + $rsa2}]
    set rb [expr {$rsb1 + $rsb2}]

    # Interval matrices: rows vA, vB, vM, integral of vM, source. Each
    # interval is the power of the small step that the walk below takes.
    set durations [list $on $tfloat $on $tfloat]
    set matrices [list \
            [PhaseMatrix $vdd $iload $cf $ch $ra $rb a] [FloatMatrix $iload $ch] \
            [PhaseMatrix $vdd $iload $cf $ch $ra $rb b] [FloatMatrix $iload $ch]]
    set walks {}
    set steps {}
    foreach matrix $matrices duration $durations {
        set walk [Interval $matrix [expr {$duration / $samples}]]
        lappend walks $walk
        lappend steps [Power $walk $samples]
    }

    # Solve the periodic state from the map over one period
    set map [math::linearalgebra::mkIdentity 5]
    foreach step $steps {
        set map [matmul $step $map]
    }
    set system {}
    set constant {}
    for {set row 0} {$row < 3} {incr row} {
        set line {}
        for {set column 0} {$column < 3} {incr column} {
            lappend line [expr {($row == $column) - [lindex $map $row $column]}]
        }
        lappend system $line
        lappend constant [lindex $map $row 4]
    }
    set start [solveGauss $system $constant]

    # Walk one period in small steps for the extremes of MID
    set state [list {*}$start 0.0 1.0]
    set low [lindex $start 2]
    set high $low
    foreach walk $walks duration $durations {
        if {$duration == 0.0} {
            continue
        }
        for {set k 0} {$k < $samples} {incr k} {
            set state [Apply $walk $state]
            set low [expr {min($low, [lindex $state 2])}]
            set high [expr {max($high, [lindex $state 2])}]
        }
    }
    set average [expr {[lindex $state 3] / $period}]
    set half [expr {$vdd / 2.0}]
    return [dict create droop [expr {$average - $half}] \
            ripple [expr {$high - $low}] \
            deviation [expr {max($high - $half, $half - $low)}] \
            low $low high $high]
}

# Ladder matrix with half A in phase a (across VDD to MID) or b (MID to VSS)
proc lull::sc::PhaseMatrix {vdd iload cf ch ra rb phase} {
    if {$phase eq "a"} {
        # half A from VDD to MID, half B from MID to VSS
        set rows [list \
                [list [expr {-1.0 / ($ra * $cf)}] 0.0 [expr {-1.0 / ($ra * $cf)}] 0.0 [expr {$vdd / ($ra * $cf)}]] \
                [list 0.0 [expr {-1.0 / ($rb * $cf)}] [expr {1.0 / ($rb * $cf)}] 0.0 0.0] \
                [list [expr {-1.0 / ($ra * $ch)}] [expr {1.0 / ($rb * $ch)}] \
                    [expr {-(1.0 / $ra + 1.0 / $rb) / $ch}] 0.0 [expr {($vdd / $ra - $iload) / $ch}]]]
    } else {
        set rows [list \
                [list [expr {-1.0 / ($rb * $cf)}] 0.0 [expr {1.0 / ($rb * $cf)}] 0.0 0.0] \
                [list 0.0 [expr {-1.0 / ($ra * $cf)}] [expr {-1.0 / ($ra * $cf)}] 0.0 [expr {$vdd / ($ra * $cf)}]] \
                [list [expr {1.0 / ($rb * $ch)}] [expr {-1.0 / ($ra * $ch)}] \
                    [expr {-(1.0 / $ra + 1.0 / $rb) / $ch}] 0.0 [expr {($vdd / $ra - $iload) / $ch}]]]
    }
    lappend rows {0.0 0.0 1.0 0.0 0.0} {0.0 0.0 0.0 0.0 0.0}
    return $rows
}

# Ladder matrix with every switch off, MID on CH alone
proc lull::sc::FloatMatrix {iload ch} {
    return [list {0.0 0.0 0.0 0.0 0.0} {0.0 0.0 0.0 0.0 0.0} \
            [list 0.0 0.0 0.0 0.0 [expr {-$iload / $ch}]] \
            {0.0 0.0 1.0 0.0 0.0} {0.0 0.0 0.0 0.0 0.0}]
}

# Exact step of a bordered matrix over a time
proc lull::sc::Interval {matrix duration} {
    return [Expm [math::linearalgebra::scale $duration $matrix]]
}

# Whole power of a square matrix by repeated squaring
proc lull::sc::Power {matrix count} {
    set result [math::linearalgebra::mkIdentity [llength $matrix]]
    while {$count > 0} {
        if {$count & 1} {
            set result [matmul $result $matrix]
        }
        set count [expr {$count >> 1}]
        if {$count > 0} {
            set matrix [matmul $matrix $matrix]
        }
    }
    return $result
}

# Matrix times a state vector
proc lull::sc::Apply {matrix vector} {
    return [lmap row $matrix {
        set sum 0.0
        foreach a $row b $vector {
            set sum [expr {$sum + $a * $b}]
        }
        set sum
    }]
}

# Ripple of the ladder from the charge-flow model
#
# The sawtooth is the DC-link relation solved for the ripple, 0.1 V Creq/C at
# the 5 % window. The settling factor is what the charge-flow model gives
# beyond the float dip, relative to the ideal-switch sawtooth I/(fs C), so it
# falls below 1 as the switch resistance grows.
proc lull::sc::Ripple {parameters ladder} {
    dict with parameters {}
    set ctotal [expr {2.0 * $cf + $ch}]
    set fs [expr {2.0 * $fsw}]
    set volts [expr {$vdd / 2.0}]
    set power [expr {$volts * abs($iload)}]
    set ideal [expr {abs($iload) / ($fs * $ctotal)}]
    set dip [expr {abs($iload) * $tfloat / $ch}]
    set settling [expr {([dict get $ladder ripple] - $dip) / $ideal}]

    set creq [expr {10.0 * $power / ($volts * $volts * $fs)}]
    set sawtooth [expr {0.1 * $volts * $creq / $ctotal}]
    return [dict create ripple [expr {$settling * $sawtooth + $dip}] \
            sawtooth $sawtooth settling $settling dip $dip]
}

# Hold-up capacitance of the DC-link relation, C >= 2P/((Vmax^2 - Vmin^2) fs)
proc lull::sc::HoldUp {power vmax vmin fs} {
    return [expr {2.0 * $power / (($vmax * $vmax - $vmin * $vmin) * $fs)}]
}

# Stop when the capacitance from MID falls below the hold-up capacitance
proc lull::sc::CheckHoldUp {smallest required} {
    if {!($smallest >= $required)} {
        return -code error [format "lull::sc: %.2f pF from MID to AC ground is below the hold-up capacitance of %.2f pF at the lowest supply" \
                [expr {$smallest * 1e12}] [expr {$required * 1e12}]]
    }
}

# Kit data of tcl/lull/kit/KIT.tcl
proc lull::sc::Kit {kit} {
    variable ::lull::home
    set path [file join $home kit $kit.tcl]
    if {![regexp {^[A-Za-z0-9_]+$} $kit] || ![file isfile $path]} {
        return -code error "lull::sc: no kit data for '$kit' (expected [file join tcl lull kit $kit.tcl])"
    }
    set reader [interp create]
    try {
        $reader eval [list source $path]
        set data [$reader eval {set data}]
    } on error message {
        return -code error "lull::sc: kit data $path cannot be read: $message"
    } finally {
        interp delete $reader
    }
    foreach key {kit wiring corners} {
        if {[catch {dict get $data $key}]} {
            return -code error "lull::sc: kit data $path has no $key"
        }
    }
    return $data
}

# Number of the kit data, refused when missing or not positive
proc lull::sc::Datum {corner args} {
    if {[catch {dict get $corner {*}$args} value] || ![string is double -strict $value]
            || !($value > 0.0 && $value < Inf)} {
        return -code error "lull::sc: kit data has no positive number at [join $args /]"
    }
    return $value
}

# Capacitance of one stacked unit of side u at a corner
proc lull::sc::UnitCapacitance {corner devices side} {
    set total 0.0
    foreach device $devices {
        set area [Datum $corner mim $device area]
        set perimeter [Datum $corner mim $device perimeter]
        set total [expr {$total + $area * $side * $side + $perimeter * 4.0 * $side}]
    }
    return $total
}

# Switch resistances of the drawn widths at a corner
proc lull::sc::Resistances {corner widths} {
    set resistances [dict create]
    foreach role {sa1 sa2 sb1 sb2} {
        dict set resistances $role [expr {[Datum $corner switches $role ronw] / [dict get $widths $role]}]
    }
    return $resistances
}

# Ladder parameters at a corner
proc lull::sc::LadderParameters {corner widths cf ch iload options} {
    set resistances [Resistances $corner $widths]
    return [dict create vdd [dict get $corner vdd] iload $iload cf $cf ch $ch \
            rsa1 [dict get $resistances sa1] rsa2 [dict get $resistances sa2] \
            rsb1 [dict get $resistances sb1] rsb2 [dict get $resistances sb2] \
            tfloat [dict get $options tfloat] fsw [dict get $options fsw] \
            samples [dict get $options samples]]
}

# Corners to size at: slow process, lowest supply, low capacitance
proc lull::sc::SizingCorners {corners} {
    set lowest Inf
    dict for {name corner} $corners {
        set lowest [expr {min($lowest, [Datum $corner vdd])}]
    }
    set chosen {}
    dict for {name corner} $corners {
        if {[dict get $corner process] eq "ss" && [dict get $corner vdd] == $lowest
                && [dict get $corner cap] eq "low"} {
            lappend chosen $name
        }
    }
    if {[llength $chosen] == 0} {
        return -code error "lull::sc: the kit data hold no slow corner at the lowest supply with low capacitance"
    }
    return $chosen
}

# Switch widths for the target resistance at the worse sizing corner
#
# Each width is rounded up to whole fingers, so that no switch exceeds the
# target. A width given as an option is kept. The worst resistance of the
# drawn widths over the sizing corners is returned with its corner.
proc lull::sc::SizeSwitches {corners sizing options} {
    set rswitch [dict get $options rswitch]
    set finger [dict get $options finger]
    set widths [dict create]
    set fingers [dict create]
    set worst [dict create]
    foreach role {sa1 sa2 sb1 sb2 sb1_substrate} {
        if {[dict exists $options w$role] && [dict get $options w$role] ne ""} {
            set count [expr {int(round([dict get $options w$role] / $finger))}]
        } else {
            set needed 0.0
            foreach name $sizing {
                set ronw [Datum [dict get $corners $name] switches $role ronw]
                set needed [expr {max($needed, $ronw / $rswitch)}]
            }
            set count [expr {max(1, int(ceil($needed / $finger - 1e-9)))}]
        }
        set width [expr {$count * $finger}]
        dict set fingers $role $count
        dict set widths $role $width

        set resistance 0.0
        set at {}
        foreach name $sizing {
            set value [expr {[Datum [dict get $corners $name] switches $role ronw] / $width}]
            if {$value > $resistance} {
                set resistance $value
                set at $name
            }
        }
        dict set worst $role [list $resistance $at]
    }
    return [dict create widths $widths fingers $fingers worst $worst]
}

# Worst deviation of MID at the sizing corners for whole units
#
# Returns the deviation as a fraction of VDD/2 and the corner that gives it.
proc lull::sc::SizingDeviation {corners sizing widths cfUnits chUnits tfloat options} {
    set worst -1.0
    set at {}
    dict set options tfloat $tfloat
    foreach name $sizing {
        set corner [dict get $corners $name]
        set unit [UnitCapacitance $corner [dict get $options devices] [dict get $options unit]]
        set parameters [LadderParameters $corner $widths [expr {$cfUnits * $unit}] \
                [expr {$chUnits * $unit}] [dict get $options iload] $options]
        set ladder [Ladder $parameters]
        set fraction [expr {[dict get $ladder deviation] / ([dict get $corner vdd] / 2.0)}]
        if {$fraction > $worst} {
            set worst $fraction
            set at $name
        }
    }
    return [list $worst $at]
}

# Flying and hold capacitors in whole columns for the deviation target
#
# Each flying capacitor and each half of CH fill whole columns on both
# sides of the array's centre, so a step is twice the row count. For every
# count of CH steps the fewest CF steps that hold the target are found by
# bisection, and the pair with the smallest array wins, the smaller CF on a
# tie, since CH does not switch. More CH never needs more CF, so each count
# starts from the last one's CF, and the search ends once even one CF step
# with more CH costs more than the best array. An equal cost goes on, so that
# a tie with less CF is still tried. A size given as an option is
# kept, and with both given the sizes are only checked.
proc lull::sc::SizeCapacitors {corners sizing widths tfloat options} {
    set target [expr {(1.0 - [dict get $options margin]) * [dict get $options ripple]}]
    set step [expr {2 * [dict get $options rows]}]
    set cfGiven [dict get $options cf]
    set chGiven [dict get $options ch]
    variable limitSteps

    # Deviation of each pair, evaluated once
    variable known [dict create]
    set check [list $corners $sizing $widths $tfloat $options]

    if {$chGiven ne ""} {
        set holdSteps [list [expr {$chGiven / 2 / $step}]]
    } else {
        set holdSteps {}
        for {set h 1} {$h <= $limitSteps} {incr h} {
            lappend holdSteps $h
        }
    }

    set best {}
    set ceiling {}
    foreach h $holdSteps {
        set chUnits [expr {2 * $h * $step}]
        if {[llength $best] > 0 && [dict get [Area $step [expr {$chUnits / 2}] $options] area]
                > [dict get $best area] + 1e-6} {
            break
        }

        # Fewest CF steps that hold the target with this CH
        if {$cfGiven ne ""} {
            set c [expr {$cfGiven / $step}]
            if {[llength $holdSteps] > 1 && ![Fits $check [expr {$c * $step}] $chUnits $target]} {
                continue
            }
        } else {
            if {$ceiling eq ""} {
                set low 0
                set high 1
                while {![Fits $check [expr {$high * $step}] $chUnits $target]} {
                    set low $high
                    set high [expr {2 * $high}]
                    if {$high > $limitSteps} {
                        set high {}
                        break
                    }
                }
                if {$high eq ""} {
                    continue
                }
            } else {
                set low 0
                set high $ceiling
            }
            while {$high - $low > 1} {
                set middle [expr {($low + $high) / 2}]
                if {[Fits $check [expr {$middle * $step}] $chUnits $target]} {
                    set high $middle
                } else {
                    set low $middle
                }
            }
            set c $high
            set ceiling $c
        }

        set cfUnits [expr {$c * $step}]
        set area [Area $cfUnits [expr {$chUnits / 2}] $options]
        lassign [Deviation $check $cfUnits $chUnits] deviation corner
        if {[llength $best] == 0 || [dict get $area area] < [dict get $best area] - 1e-6
                || ([dict get $area area] <= [dict get $best area] + 1e-6 && $cfUnits < [dict get $best cf_units])} {
            set best [dict create cf_units $cfUnits ch_units $chUnits area [dict get $area area] \
                    deviation $deviation corner $corner]
        }
    }
    if {[llength $best] == 0} {
        return -code error [format "lull::sc: no array of up to %d flying-capacitor and %d hold steps of %d units holds MID within %.2f %% of VDD/2 with a %.3g ns float and these switches" \
                $limitSteps $limitSteps $step [expr {100.0 * $target}] [expr {1e9 * $tfloat}]]
    }
    dict set best target $target
    dict set best tfloat $tfloat
    dict set best met [expr {[dict get $best deviation] <= $target}]
    dict set best evaluations [dict size $known]
    return $best
}

# Deviation of a pair of unit counts, once for each pair
proc lull::sc::Deviation {check cfUnits chUnits} {
    variable known
    if {![dict exists $known $cfUnits,$chUnits]} {
        dict set known $cfUnits,$chUnits [SizingDeviation {*}[lrange $check 0 2] \
                $cfUnits $chUnits {*}[lrange $check 3 4]]
    }
    return [dict get $known $cfUnits,$chUnits]
}

proc lull::sc::Fits {check cfUnits chUnits target} {
    return [expr {[lindex [Deviation $check $cfUnits $chUnits] 0] <= $target}]
}

# Power lost to switched capacitance at a corner
#
# Every charge is taken from a rail and returned to a lower one once a
# period, so each group loses its charge times its swing, times fsw. The
# switch gates and the flying-capacitor plates swing by VDD/2. Each switch's
# output stage has 1/taper of its width and takes a full-swing input, and
# the phase buffers and clock logic ahead of it taper by the fan-out, so
# their total width is the output stages' over (fan-out - 1).
proc lull::sc::Losses {corner widths cfUnits wiring extracted options} {
    set vdd [Datum $corner vdd]
    set half [expr {$vdd / 2.0}]
    set fsw [dict get $options fsw]
    set side [dict get $options unit]

    # Switch gates and drains of both halves
    set gates 0.0
    set drains 0.0
    set switchWidth 0.0
    foreach role {sa1 sa2 sb1 sb2} {
        set width [dict get $widths $role]
        set gates [expr {$gates + 2.0 * $width * [Datum $corner switches $role qg] * $half}]
        set drains [expr {$drains + 2.0 * $width * [Datum $corner switches $role qd] * $half}]
        set switchWidth [expr {$switchWidth + 2.0 * $width}]
    }

    # Metal3 bottom plates to the substrate
    set plate [expr {$cfUnits * ([Datum $wiring m3_area] * $side * $side
            + [Datum $wiring m3_perimeter] * 4.0 * $side)}]
    set plates [expr {2.0 * $plate * $half * $half}]

    # Output stages, phase buffers and clock logic
    set gateCharge [expr {([Datum $corner drivers nfet qg] + [Datum $corner drivers pfet qg]) / 2.0}]
    set drainCharge [expr {([Datum $corner drivers nfet qd] + [Datum $corner drivers pfet qd]) / 2.0}]
    set stageWidth [expr {$switchWidth / [dict get $options taper]}]
    set chainWidth [expr {$stageWidth / ([dict get $options fanout] - 1.0)}]
    set stages [expr {$stageWidth * ($gateCharge * $vdd + $drainCharge * $half / 2.0)}]
    set chain [expr {$chainWidth * ($gateCharge + $drainCharge) * $vdd}]

    set groups [dict create gates [expr {$gates * $fsw}] \
            switch_drains [expr {$drains * $fsw}] plates [expr {$plates * $fsw}] \
            output_stages [expr {$stages * $fsw}] buffers [expr {$chain * $fsw}]]

    # Wiring of a layout in place of the bottom plates alone
    if {[dict size $extracted] > 0} {
        dict unset groups plates
        dict for {group energy} [dict get $extracted energy] {
            dict set groups wiring_$group [expr {$energy * $vdd * $vdd * $fsw}]
        }
    }
    set total 0.0
    dict for {group power} $groups {
        set total [expr {$total + $power}]
    }
    dict set groups total $total
    return $groups
}

# Area of the converter from the array plan of the layout generator
#
# The switch, driver and logic row and the guard ring add a band to the
# array that is copied from the first layout (19.0 um of width and 53.15 um
# of height with 21 um fingers), not planned, so this area is an estimate
# for the sizing and is not held against the drawn cell. The row's height
# follows the finger width.
proc lull::sc::Area {cfUnits chHalfUnits options} {
    variable ::lull::home
    variable plans
    set rows [dict get $options rows]
    set key [list $cfUnits $chHalfUnits $rows [dict get $options unit] [dict get $options bus]]
    if {![dict exists $plans $key]} {
        set flying [lrepeat [expr {$cfUnits / $rows / 2}] A]
        set holding [lrepeat [expr {$chHalfUnits / $rows / 2}] H]
        set flyingB [lrepeat [expr {$cfUnits / $rows / 2}] B]
        set holdingL [lrepeat [expr {$chHalfUnits / $rows / 2}] L]
        set left [concat $flying $holding $flyingB $holdingL]
        set pattern [concat D $left [lreverse $left] D]

        set planner [interp create]
        try {
            $planner eval [list source [file join [file dirname [file dirname $home]] layout lib caparray.tcl]]
            set plan [$planner eval [list lay::caparray_plan -unit [dict get $options unit] \
                    -rows $rows -pattern $pattern -bus [dict get $options bus]]]
        } on error message {
            return -code error "lull::sc: the array plan failed: $message"
        } finally {
            interp delete $planner
        }
        dict set plans $key [dict create pattern $pattern plan $plan]
    }
    set pattern [dict get $plans $key pattern]
    set plan [dict get $plans $key plan]
    set width [expr {[dict get $plan width] + 19.0}]
    set height [expr {[dict get $plan height] + 53.15 - 21.0 + [dict get $options finger]}]
    return [dict create pattern $pattern array_width [dict get $plan width] \
            array_height [dict get $plan height] array_area [dict get $plan area] \
            width $width height $height area [expr {$width * $height}]]
}

# Wiring capacitance of an extracted netlist of lull_midrail
#
# A wiring capacitor across the two plates of a flying capacitor adds to CF,
# one from MID to a rail adds to CH. Every other one loses C (dV)^2 in each
# period, where dV is the change of the voltage across it between the two
# phases. A net missing from the table of levels is taken as full-swing
# logic whose phase is not known, so it loses C VDD^2 on its own side.
proc lull::sc::Extracted {path} {
    variable netLevels
    if {![file isfile $path]} {
        return -code error "lull::sc: the extracted netlist $path does not exist"
    }
    set text [ReadFile $path]
    if {![regexp -nocase {\n\.subckt\s+lull_midrail\s[^\n]*\n(.*?)\n\.ends} "\n$text" -> body]} {
        return -code error "lull::sc: $path holds no subcircuit lull_midrail"
    }

    set flying {cfa_t cfa_b cfb_t cfb_b}
    set gates {ga1a ga2a gb1a gb2a ga1b ga2b gb1b gb2b}
    set groups [dict create flying 0.0 gates 0.0 logic 0.0]
    set across [dict create a 0.0 b 0.0]
    set hold 0.0
    set count 0
    set unknown {}
    foreach line [split $body \n] {
        if {![regexp -nocase {^c\S*\s} $line]} {
            continue
        }
        if {[llength $line] < 4 || [catch {Number [lindex $line 3]} value] || $value < 0.0} {
            return -code error "lull::sc: $path has a capacitor line that cannot be read: $line"
        }
        incr count
        set first [string tolower [lindex $line 1]]
        set second [string tolower [lindex $line 2]]
        set pair [lsort [list $first $second]]

        # Capacitance that adds to CF or CH
        if {$pair eq {cfa_b cfa_t}} {
            dict set across a [expr {[dict get $across a] + $value}]
            continue
        }
        if {$pair eq {cfb_b cfb_t}} {
            dict set across b [expr {[dict get $across b] + $value}]
            continue
        }
        if {$pair in {{mid vdd} {mid vss}}} {
            set hold [expr {$hold + $value}]
            continue
        }

        # Loss per period in units of VDD^2
        set swings {}
        foreach net [list $first $second] {
            if {[dict exists $netLevels $net]} {
                lassign [dict get $netLevels $net] phaseA phaseB
                lappend swings [expr {$phaseA - $phaseB}]
            } else {
                lappend swings {}
                if {$net ni $unknown} {
                    lappend unknown $net
                }
            }
        }
        lassign $swings one two
        if {$one eq "" || $two eq ""} {
            set factor [expr {($one eq "" ? 1.0 : $one * $one) + ($two eq "" ? 1.0 : $two * $two)}]
        } else {
            set factor [expr {($one - $two) ** 2}]
        }
        set group logic
        if {$first in $flying || $second in $flying} {
            set group flying
        } elseif {$first in $gates || $second in $gates} {
            set group gates
        }
        dict set groups $group [expr {[dict get $groups $group] + $factor * $value}]
    }
    if {$count == 0} {
        return -code error "lull::sc: $path holds no wiring capacitor in lull_midrail"
    }
    return [dict create path $path capacitors $count unknown $unknown \
            cf [expr {([dict get $across a] + [dict get $across b]) / 2.0}] ch $hold \
            energy $groups]
}

# Current with a SPICE suffix, as the benches name their runs
proc lull::sc::SpiceText {value} {
    foreach {suffix scale} {m 1e-3 u 1e-6 n 1e-9} {
        set mantissa [expr {$value / $scale}]
        if {abs($mantissa) >= 1.0 && abs($mantissa) < 1000.0} {
            return [format %g$suffix $mantissa]
        }
    }
    return [format %g $value]
}

# Check the options that the table cannot
proc lull::sc::Validate {options corners} {
    dict with options {}

    # The corners set every supply, so -vdd only names the typical one
    set supplies {}
    set typical {}
    dict for {name corner} $corners {
        set supply [Datum $corner vdd]
        lappend supplies "$name [format %g $supply] V"
        if {[dict exists $corner process] && [dict get $corner process] eq "tt"} {
            lappend typical $supply
        }
    }
    if {[llength $typical] == 0} {
        return -code error "lull::sc: the kit data hold no typical (tt) corner whose supply -vdd could name"
    }
    set named 0
    foreach supply $typical {
        if {abs($supply - $vdd) <= 1e-9 * $supply} {
            set named 1
        }
    }
    if {!$named} {
        return -code error "lull::sc: -vdd [format %g $vdd] V is not the supply of the typical corner ([join [lmap supply [lsort -unique -real $typical] {format %g $supply}] { or }] V). The sizer takes its supplies from the corners of the specification ([join $supplies {, }]), so -vdd cannot change them"
    }
    set checks [list \
            {$iload > 0.0 && $iload <= 0.1} "-iload must lie above 0 and at most 100m, got $iload" \
            {$fsw >= 1e5 && $fsw <= 1e9} "-fsw must lie between 100k and 1g, got $fsw" \
            {$ripple > 0.0 && $ripple < 0.5} "-ripple must lie between 0 and 0.5 (a fraction of VDD/2), got $ripple" \
            {$margin >= 0.2 && $margin < 1.0} "-margin must be at least 0.2 and below 1, got $margin" \
            {$rswitch > 0.0 && $rswitch <= 1e4} "-rswitch must lie above 0 and at most 10k, got $rswitch" \
            {$unit >= 5.0 && $unit <= 30.0} "-unit must lie from 5 to 30 um (the kit's MIM limit), got $unit" \
            {$rows >= 1 && $rows <= 50} "-rows must lie from 1 to 50, got $rows" \
            {$finger >= 1.0 && $finger <= 100.0} "-finger must lie from 1 to 100 um, got $finger" \
            {$bus >= 1.0 && $bus <= 20.0} "-bus must lie from 1 to 20 um, got $bus" \
            {$taper > 1.0 && $taper <= 100.0} "-taper must lie above 1 and at most 100, got $taper" \
            {$fanout > 1.0 && $fanout <= 20.0} "-fanout must lie above 1 and at most 20, got $fanout" \
            {$samples >= 10 && $samples <= 10000} "-samples must lie from 10 to 10000, got $samples"]
    foreach {test message} $checks {
        if {![expr $test]} {
            return -code error "lull::sc: $message"
        }
    }
    if {$cap eq "cap_mim_m3_2" && $stack} {
        return -code error "lull::sc: -stack 1 places cap_mim_m3_2 over cap_mim_m3_1, so it needs -cap cap_mim_m3_1"
    }

    # Given sizes fill whole columns and whole fingers
    set step [expr {2 * $rows}]
    if {$cf ne "" && !([string is entier -strict $cf] && $cf >= $step && $cf % $step == 0)} {
        return -code error "lull::sc: -cf must be a whole number of units filling whole columns on both sides of the array, a multiple of $step for $rows rows, got '$cf'"
    }
    if {$ch ne "" && !([string is entier -strict $ch] && $ch >= 2 * $step && $ch % (2 * $step) == 0)} {
        return -code error "lull::sc: -ch must be a whole number of units, half from VDD to MID and half from MID to VSS, each filling whole columns, a multiple of [expr {2 * $step}] for $rows rows, got '$ch'"
    }
    foreach role {sa1 sa2 sb1 sb2} {
        set width [set w$role]
        if {$width eq ""} {
            continue
        }
        if {[catch {Number $width} value] || !($value >= $finger)
                || abs($value / $finger - round($value / $finger)) > 1e-6} {
            return -code error "lull::sc: -w$role must be a whole number of [format %g $finger] um fingers, got '$width'"
        }
    }
}

# Positive maximum of a spec row with its unit, and its value in base units
proc lull::sc::RowMaximum {tables path name scales units} {
    if {[catch {config::Row $tables $name $path} row]} {
        return -code error "lull::sc: $row"
    }
    if {![dict exists $row max] || ![string is double -strict [dict get $row max]]
            || !([dict get $row max] > 0.0 && [dict get $row max] < Inf)} {
        return -code error "lull::sc: the $name row of $path has no positive max"
    }
    if {![dict exists $row unit] || ![dict exists $scales [dict get $row unit]]} {
        return -code error "lull::sc: the $name row of $path has no unit of $units"
    }
    set unit [dict get $row unit]
    return [dict create row $name max [dict get $row max] unit $unit \
            limit [expr {[dict get $row max] * [dict get $scales $unit]}]]
}

proc lull::sc::ReadConfig {path} {
    if {[catch {config::Read $path} tables]} {
        return -code error "lull::sc: $tables"
    }
    return $tables
}

# Float time of the sizing from the float_time row of a sign-off configuration
proc lull::sc::FloatLimit {path} {
    set maximum [RowMaximum [ReadConfig $path] $path float_time \
            {s 1.0 ms 1e-3 us 1e-6 ns 1e-9 ps 1e-12} "time (s, ms, us, ns or ps)"]
    return [dict get $maximum limit]
}

# Limits of the mid_level and ripple rows of a sign-off configuration
#
# Returns a dict from the sizer's figure (deviation, ripple) to the row's
# name, its maximum in the sizer's units (a fraction of VDD/2 or volts) and
# the row's own maximum and unit for the printout.
proc lull::sc::SpecLimits {path} {
    set tables [ReadConfig $path]
    set limits [dict create]
    foreach {figure name scales} {
        deviation mid_level {% 0.01}
        ripple    ripple    {V 1.0 mV 1e-3 uV 1e-6}
    } {
        dict set limits $figure [RowMaximum $tables $path $name $scales [join [dict keys $scales] { or }]]
    }
    return $limits
}

# Predictions past a limit of the specification, at every corner and load
proc lull::sc::Misses {perCorner limits} {
    set misses {}
    dict for {name prediction} $perCorner {
        foreach sign {1 -1} {
            set load [dict get $prediction loads $sign]
            dict for {figure limit} $limits {
                set value [dict get $load $figure]
                if {!($value <= [dict get $limit limit])} {
                    lappend misses [dict create row [dict get $limit row] figure $figure \
                            corner $name iload [dict get $load iload] value $value \
                            limit [dict get $limit limit] max [dict get $limit max] unit [dict get $limit unit]]
                }
            }
        }
    }
    return $misses
}

# Float times of the trade, each within a quarter period
proc lull::sc::TradeFloats {text fsw} {
    set floats {}
    if {[catch {llength $text}]} {
        return -code error "lull::sc: -trade must be a list of float times, got '$text'"
    }
    foreach item $text {
        if {[catch {Number $item} value] || !($value >= 0.0 && $value < 0.25 / $fsw)} {
            return -code error "lull::sc: -trade must hold float times from 0 to a quarter period, got '$item'"
        }
        lappend floats $value
    }
    return $floats
}

proc lull::sc {args} {
    variable home
    set options [Options lull::sc $args {
        -topology {{2to1} required}
        -vdd      {number required}
        -iload    {number required}
        -fsw      {number required}
        -ripple   {number required}
        -cap      {{cap_mim_m3_1 cap_mim_m3_2} required}
        -stack    {boolean 1}
        -kit      {text sky130}
        -margin   {number 0.2}
        -rswitch  {number 60}
        -tfloat   {text row}
        -config   {text {}}
        -trade    {text {1n 1.5n 2n 2.6n 3n}}
        -cf       {text {}}
        -ch       {text {}}
        -wsa1     {text {}}
        -wsa2     {text {}}
        -wsb1     {text {}}
        -wsb2     {text {}}
        -unit     {number 25}
        -rows     {integer 9}
        -finger   {number 21}
        -bus      {number 3.0}
        -taper    {number 8}
        -fanout   {number 4}
        -samples  {integer 100}
        -extracted {text {}}
        -dir      {text build/lull}
    }]
    set kit [sc::Kit [dict get $options kit]]
    set corners [dict get $kit corners]
    if {[dict size $corners] == 0} {
        return -code error "lull::sc: the kit data hold no corner"
    }
    sc::Validate $options $corners
    set devices [dict get $options cap]
    if {[dict get $options stack]} {
        lappend devices cap_mim_m3_2
    }
    dict set options devices $devices
    foreach role {sa1 sa2 sb1 sb2} {
        if {[dict get $options w$role] ne ""} {
            dict set options w$role [Number [dict get $options w$role]]
        }
    }

    # Take the float from the float_time row unless it is given
    set fsw [dict get $options fsw]
    if {[dict get $options config] eq ""} {
        dict set options config [file join [file dirname [file dirname $home]] signoff lull.toml]
    }
    if {[dict get $options tfloat] eq "row"} {
        set tfloat [sc::FloatLimit [dict get $options config]]
        set origin "the limit of the float_time row in [dict get $options config]"
    } else {
        if {[catch {Number [dict get $options tfloat]} tfloat]} {
            return -code error "lull::sc: -tfloat must be row or a number, got '[dict get $options tfloat]'"
        }
        set origin "given by -tfloat"
    }
    if {!($tfloat >= 0.0 && $tfloat < 0.25 / $fsw)} {
        return -code error "lull::sc: the float time must lie from 0 to a quarter period, got [format %.4g [expr {1e9 * $tfloat}]] ns ($origin)"
    }
    dict set options tfloat $tfloat
    set tradeFloats [sc::TradeFloats [dict get $options trade] $fsw]
    set limits [sc::SpecLimits [dict get $options config]]

    # Size the switches and capacitors at the worst corners
    set sizing [sc::SizingCorners $corners]
    set switches [sc::SizeSwitches $corners $sizing $options]
    set widths [dict get $switches widths]
    set capacitors [sc::SizeCapacitors $corners $sizing $widths $tfloat $options]
    set cfUnits [dict get $capacitors cf_units]
    set chHalfUnits [expr {[dict get $capacitors ch_units] / 2}]
    set area [sc::Area $cfUnits $chHalfUnits $options]

    # Trade the float against CH and area, unless both sizes are given
    set trade {}
    if {[dict get $options cf] eq "" || [dict get $options ch] eq ""} {
        foreach float [lsort -real -unique [concat $tradeFloats $tfloat]] {
            if {$float == $tfloat} {
                lappend trade $capacitors
            } elseif {[catch {sc::SizeCapacitors $corners $sizing $widths $float $options} sized]} {
                lappend trade [dict create tfloat $float error $sized]
            } else {
                lappend trade $sized
            }
        }
    }

    # Predict every figure at every corner, with the wiring of a layout when given
    set extracted {}
    if {[dict get $options extracted] ne ""} {
        set extracted [sc::Extracted [dict get $options extracted]]
    }
    set iload [dict get $options iload]
    set perCorner [dict create]
    dict for {name corner} $corners {
        dict set perCorner $name [sc::Predict $corner $widths $cfUnits $chHalfUnits \
                [dict get $kit wiring] $extracted $options]
    }

    # Check the hold-up capacitance, whose requirement is largest at the
    # lowest supply, where MID is lowest for the same load current
    set window [dict get $options ripple]
    set fs [expr {2.0 * $fsw}]
    set required 0.0
    set smallest Inf
    dict for {name prediction} $perCorner {
        set volts [expr {[dict get $prediction vdd] / 2.0}]
        set need [sc::HoldUp [expr {$volts * $iload}] [expr {(1.0 + $window) * $volts}] \
                [expr {(1.0 - $window) * $volts}] $fs]
        dict set perCorner $name holdup $need
        if {$need > $required} {
            set required $need
            set supply [dict get $prediction vdd]
        }
        set smallest [expr {min($smallest, [dict get $prediction ctotal])}]
    }
    sc::CheckHoldUp $smallest $required

    # Hold the predictions against the specification, drawn and sunk
    set misses [sc::Misses $perCorner $limits]

    set result [dict create kit [dict get $kit kit] options $options sizing $sizing \
            float [dict create value $tfloat origin $origin] \
            switches $switches capacitors $capacitors area $area trade $trade \
            holdup [dict create required $required supply $supply smallest $smallest] \
            extracted $extracted corners $perCorner limits $limits misses $misses]
    sc::Print $result
    set path [WriteFile [file join [dict get $options dir] sc.json] [sc::Json $result]]

    # A miss ends the command after the write, because lull::compare still
    # reads the predictions of a design that misses
    if {[llength $misses] > 0} {
        set rows [lsort -unique [lmap miss $misses {dict get $miss row}]]
        return -code error [format "lull::sc: %d %s past the %s %s of the specification, predictions written to %s" \
                [llength $misses] [expr {[llength $misses] == 1 ? "prediction lies" : "predictions lie"}] \
                [join $rows " and "] [expr {[llength $rows] == 1 ? "limit" : "limits"}] $path]
    }
    return $result
}

# Every figure at one corner
proc lull::sc::Predict {corner widths cfUnits chHalfUnits wiring extracted options} {
    set vdd [Datum $corner vdd]
    set unit [UnitCapacitance $corner [dict get $options devices] [dict get $options unit]]
    set cf [expr {$cfUnits * $unit}]
    set ch [expr {2 * $chHalfUnits * $unit}]
    if {[dict size $extracted] > 0} {
        set cf [expr {$cf + [dict get $extracted cf]}]
        set ch [expr {$ch + [dict get $extracted ch]}]
    }
    set iload [dict get $options iload]
    set fsw [dict get $options fsw]
    set resistances [Resistances $corner $widths]

    # Droop, ripple and deviation with the load drawn and sunk
    set loads {}
    foreach sign {1 -1} {
        set current [expr {$sign * $iload}]
        set parameters [LadderParameters $corner $widths $cf $ch $current $options]
        set ladder [Ladder $parameters]
        set ripple [Ripple $parameters $ladder]
        dict set loads $sign [dict create iload $current \
                droop [dict get $ladder droop] \
                ripple [dict get $ripple ripple] \
                settling [dict get $ripple settling] \
                deviation [expr {[dict get $ladder deviation] / ($vdd / 2.0)}]]
    }

    # Efficiency at the drawn load and the current at no load
    set losses [Losses $corner $widths $cfUnits $wiring $extracted $options]
    set lost [dict get $losses total]
    set mid [expr {$vdd / 2.0 + [dict get $loads 1 droop]}]
    set efficiency [expr {$mid * $iload / ($vdd * $iload / 2.0 + $lost)}]

    # Output resistance asymptotes of the ladder
    set rssl [expr {1.0 / (8.0 * $cf * $fsw)}]
    set rfsl [expr {([dict get $resistances sa1] + [dict get $resistances sa2]
            + [dict get $resistances sb1] + [dict get $resistances sb2]) / 4.0}]

    # The float shortens the on time of each half period, which raises RFSL
    set half [expr {0.5 / $fsw}]
    set stretched [expr {$rfsl * $half / ($half - [dict get $options tfloat])}]

    return [dict create vdd $vdd cf $cf ch $ch ctotal [expr {2.0 * $cf + $ch}] \
            resistances $resistances rssl $rssl rfsl $rfsl rfsl_float $stretched loads $loads \
            losses $losses efficiency $efficiency noload [expr {$lost / $vdd}]]
}

proc lull::sc::Print {result} {
    dict with result {}
    set o $options
    puts [format "lull::sc  2:1 interleaved ladder, kit %s, VDD %g V, load %s A, fsw %.6g MHz, MID window %g %%" \
            $kit [dict get $o vdd] [SpiceText [dict get $o iload]] [expr {[dict get $o fsw] / 1e6}] \
            [expr {100.0 * [dict get $o ripple]}]]
    puts [format "  float %.3g ns at each edge, %s" [expr {1e9 * [dict get $float value]}] [dict get $float origin]]
    puts [format "  sized at %s for %g Ohm switches and MID within %.2f %% of VDD/2 (%g %% margin)" \
            [join $sizing " and "] [dict get $o rswitch] [expr {100.0 * [dict get $capacitors target]}] \
            [expr {100.0 * [dict get $o margin]}]]

    # Switches with the worst resistance of their drawn widths
    set names {sa1 SA1 sa2 SA2 sb1 SB1 sb2 SB2}
    set first [dict get $corners [lindex $sizing 0]]
    puts "  switch  W um    L um  fingers   worst Ohm"
    foreach {role label} $names {
        lassign [dict get $switches worst $role] resistance at
        puts [format "  %-6s  %-6g  0.5   %-8s  %5.1f at %s%s" $label [dict get $switches widths $role] \
                "[dict get $switches fingers $role] x [format %g [dict get $o finger]]" $resistance $at \
                [expr {[dict get $o w$role] ne "" ? ", width given" : ""}]]
    }
    puts [format "  SB1 on the substrate instead of its isolated p-well would need %g um" \
            [dict get $switches widths sb1_substrate]]

    # Capacitors and the deviation they give at the sizing corners
    set layers [join [dict get $o devices] " under "]
    set cfUnits [dict get $capacitors cf_units]
    set chHalf [expr {[dict get $capacitors ch_units] / 2}]
    set given [expr {[dict get $o cf] ne "" && [dict get $o ch] ne "" ? ", given" : ""}]
    puts [format "  CF  %d units of %g um (%s) each, %.1f pF at %s%s" $cfUnits [dict get $o unit] $layers \
            [expr {[dict get $first cf] * 1e12}] [lindex $sizing 0] $given]
    puts [format "  CH  %d units, %d from VDD to MID and %d from MID to VSS, %.1f pF at %s%s" \
            [expr {2 * $chHalf}] $chHalf $chHalf [expr {[dict get $first ch] * 1e12}] [lindex $sizing 0] $given]
    set deviation [format "%.2f %% at %s" [expr {100.0 * [dict get $capacitors deviation]}] \
            [dict get $capacitors corner]]
    if {[dict get $capacitors met]} {
        puts [format "  deviation at the sizing corners %s, within %.2f %%" $deviation \
                [expr {100.0 * [dict get $capacitors target]}]]
    } else {
        puts [format "  deviation at the sizing corners %s, above the %.2f %% of the sizing margin" $deviation \
                [expr {100.0 * [dict get $capacitors target]}]]
    }
    puts [format "  array  %s, %d rows, %.1f x %.1f um" [dict get $area pattern] [dict get $o rows] \
            [dict get $area array_width] [dict get $area array_height]]
    puts [format "  area  %.1f x %.1f um = %.0f um2, the array plan with the row band of the first layout" \
            [dict get $area width] [dict get $area height] [dict get $area area]]
    puts [format "  hold-up  C >= 2P/((Vmax^2 - Vmin^2) fs) with V = VDD/2 is %.1f pF at %.1f V, smallest C from MID %.1f pF, met" \
            [expr {[dict get $holdup required] * 1e12}] [dict get $holdup supply] \
            [expr {[dict get $holdup smallest] * 1e12}]]

    # Float against CH and area
    if {[llength $trade] > 0} {
        puts "  float ns  CF units  CH units  deviation %  area um2"
        foreach entry $trade {
            if {[dict exists $entry error]} {
                puts [format "  %8.3g  none: %s" [expr {1e9 * [dict get $entry tfloat]}] [dict get $entry error]]
                continue
            }
            puts [format "  %8.3g  %8d  %8d  %11.2f  %8.0f" [expr {1e9 * [dict get $entry tfloat]}] \
                    [dict get $entry cf_units] [dict get $entry ch_units] \
                    [expr {100.0 * [dict get $entry deviation]}] [dict get $entry area]]
        }
    }

    puts "  corner        C pF  hold-up pF    RSSL    RFSL  RFSL float  droop mV  ripple mV  deviation %  efficiency %  no load uA"
    dict for {name prediction} $corners {
        set drawn [dict get $prediction loads 1]
        puts [format "  %-12s  %6.1f  %10.1f  %6.1f  %6.1f  %10.1f  %+8.2f  %9s  %11s  %12.1f  %10.1f" \
                $name [expr {[dict get $prediction ctotal] * 1e12}] [expr {[dict get $prediction holdup] * 1e12}] \
                [dict get $prediction rssl] [dict get $prediction rfsl] [dict get $prediction rfsl_float] \
                [expr {1e3 * [dict get $drawn droop]}] \
                [Digits [expr {1e3 * [dict get $drawn ripple]}] [expr {1e3 * [dict get $limits ripple limit]}]] \
                [Digits [expr {100.0 * [dict get $drawn deviation]}] [expr {100.0 * [dict get $limits deviation limit]}]] \
                [expr {100.0 * [dict get $prediction efficiency]}] [expr {1e6 * [dict get $prediction noload]}]]
    }

    # Predictions past the specification, with the load drawn or sunk
    foreach miss $misses {
        dict with miss {
            set shown [expr {$value * $max / $limit}]
            puts [format "  miss  %s at %s with %s A %s: %s %s, above the limit of %s %s" $row $corner \
                    [SpiceText [expr {abs($iload)}]] [expr {$iload > 0 ? "drawn" : "sunk"}] \
                    [Digits $shown $max] $unit [format %g $max] $unit]
        }
    }
    if {[llength $misses] == 0} {
        set rows [lmap {figure limit} $limits {
            format "%s at most %g %s" [dict get $limit row] [dict get $limit max] [dict get $limit unit]
        }]
        puts "  specification  [join $rows { and }], met at every corner with the load drawn and sunk"
    }
}

# Predictions in the form lull::compare reads
proc lull::sc::Predictions {result} {
    variable measures
    set items {}
    set iload [dict get $result options iload]
    dict for {name prediction} [dict get $result corners] {
        foreach sign {1 -1} {
            set load [dict get $prediction loads $sign]
            set at [json::write object iload [json::write string [SpiceText [expr {$sign * $iload}]]]]
            foreach {figure value unit} [list \
                    droop [expr {1e3 * [dict get $load droop]}] mV \
                    ripple [expr {1e3 * [dict get $load ripple]}] mV \
                    deviation [expr {100.0 * [dict get $load deviation]}] %] {
                lappend items [PredictionJson $figure [dict get $measures $figure] $name $at $value $unit]
            }
        }
        set at [json::write object iload [json::write string [SpiceText $iload]]]
        lappend items [PredictionJson efficiency [dict get $measures efficiency] $name $at \
                [expr {100.0 * [dict get $prediction efficiency]}] %]
        lappend items [PredictionJson noload_current [dict get $measures noload_current] $name \
                [json::write object] [expr {1e6 * [dict get $prediction noload]}] uA]
    }
    return $items
}

proc lull::sc::PredictionJson {figure measure corner at value unit} {
    return [json::write object figure [json::write string $figure] \
            measure [json::write string $measure] corner [json::write string $corner] \
            at $at value [format %.6g $value] unit [json::write string $unit]]
}

# Nested dict of numbers and words as JSON
proc lull::sc::DictJson {value} {
    if {[string is double -strict $value]} {
        return [format %.8g $value]
    }
    if {[llength $value] > 1 && [llength $value] % 2 == 0} {
        set fields {}
        dict for {key item} $value {
            lappend fields $key [DictJson $item]
        }
        return [json::write object {*}$fields]
    }
    return [json::write string $value]
}

proc lull::sc::Json {result} {
    set float [json::write object value [format %.8g [dict get $result float value]] \
            origin [json::write string [dict get $result float origin]]]
    set worst {}
    dict for {role pair} [dict get $result switches worst] {
        lassign $pair resistance corner
        lappend worst $role [json::write object ohm [format %.8g $resistance] \
                corner [json::write string $corner]]
    }
    set switches [json::write object \
            widths [DictJson [dict get $result switches widths]] \
            fingers [DictJson [dict get $result switches fingers]] \
            worst [json::write object {*}$worst]]
    set sizes [json::write object \
            float $float \
            switches $switches \
            capacitors [DictJson [dict get $result capacitors]] \
            area [DictJson [dict remove [dict get $result area] pattern]] \
            pattern [json::write string [dict get $result area pattern]] \
            holdup [DictJson [dict get $result holdup]]]
    set trade {}
    foreach entry [dict get $result trade] {
        if {[dict exists $entry error]} {
            lappend trade [json::write object tfloat [format %.8g [dict get $entry tfloat]] \
                    error [json::write string [dict get $entry error]]]
        } else {
            lappend trade [DictJson $entry]
        }
    }
    # Options are flat, so each value is a number or text, never an object
    set options {}
    dict for {name value} [dict remove [dict get $result options] devices] {
        lappend options $name [expr {[string is double -strict $value]
                ? [format %.8g $value] : [json::write string $value]}]
    }
    set misses {}
    foreach miss [dict get $result misses] {
        dict with miss {
            lappend misses [json::write object row [json::write string $row] \
                    figure [json::write string $figure] corner [json::write string $corner] \
                    iload [format %.8g $iload] value [format %.8g $value] limit [format %.8g $limit]]
        }
    }
    return [json::write object \
            command [json::write string lull::sc] \
            kit [json::write string [dict get $result kit]] \
            options [json::write object {*}$options] \
            limits [DictJson [dict get $result limits]] \
            misses [json::write array {*}$misses] \
            sizing [json::write array {*}[lmap name [dict get $result sizing] {json::write string $name}]] \
            sizes $sizes \
            trade [json::write array {*}$trade] \
            corners [DictJson [dict get $result corners]] \
            predictions [json::write array {*}[Predictions $result]]]
}
