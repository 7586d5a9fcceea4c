# Bench measurement tests

package require tcltest 2.5

namespace eval ::benches::test {
    namespace import ::tcltest::*

    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases benches]
    variable kit /opt/pdk
    if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""} {
        set kit $::env(PDK_ROOT)
    }

    # Run the decks in a folder of this run, outside the repository even
    # when tcltest was left to use the working folder, and create it before
    # the first test so that tcltest counts it as present
    variable work [file normalize [temporaryDirectory]]
    if {$work eq $root || [string match $root/* $work]} {
        set work [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    }
    set work [file join $work benches-[pid]]
    file delete -force $work
    file mkdir $work

    # Run one case deck as signoff would, with $ROOT and $PDK_ROOT resolved
    proc run_case {name} {
        variable cases

        set handle [open [file join $cases $name.sp]]
        set deck [read $handle]
        close $handle
        return [run_deck $name $deck]
    }

    # Run a bench deck at tt, 3.3 V and 27 C, with the kit and the schematic cells added
    proc run_bench_tt {name} {
        variable root

        set handle [open [file join $root benches $name.sp]]
        set deck [read $handle]
        close $handle
        set split [string first "\n" $deck]
        set header [join [list \
                {.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt} \
                {.param vdd=3.3} \
                {.temp 27} \
                {.include $ROOT/cells/lull_midrail.spice}] "\n"]
        set deck "[string range $deck 0 $split]$header\n[string range $deck [expr {$split + 1}] end]"
        return [run_deck ${name}_tt $deck]
    }

    # Run deck text in its own folder and collect the printed figures
    proc run_deck {name deck} {
        variable root
        variable work
        variable kit

        puts "benches: running $name"
        set directory [file join $work $name]
        file mkdir $directory
        set deck [string map [list {$ROOT} $root {$PDK_ROOT} $kit] $deck]
        set handle [open [file join $directory run.sp] w]
        puts -nonewline $handle $deck
        close $handle

        # Run from the folder with a .spiceinit of its own, so that ngspice
        # takes one thread and reads no stray settings
        set handle [open [file join $directory .spiceinit] w]
        puts $handle "set num_threads=1"
        close $handle
        set here [pwd]
        cd $directory
        set status [catch {exec ngspice -b run.sp 2>@1} log options]
        cd $here
        if {$status} {
            set code [dict get $options -errorcode]
            if {[lindex $code 0] eq "CHILDSTATUS"} {
                set status [lindex $code 2]
            } else {
                set status "no run: $code"
            }
        }
        set handle [open [file join $directory run.log] w]
        puts $handle $log
        close $handle

        set figures [dict create]
        foreach {line name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $log] {
            dict set figures $name $value
        }
        return [dict create status $status log $log figures $figures]
    }

    # List every figure that is missing, unparsed or off by more than its tolerance
    proc misses {result expected} {
        set found [list]
        if {[dict get $result status] ne "0"} {
            lappend found "status [dict get $result status]"
        }
        set figures [dict get $result figures]
        foreach {name value tolerance} $expected {
            if {![dict exists $figures $name]} {
                lappend found "$name missing"
                continue
            }
            set measured [dict get $figures $name]
            if {![string is double -strict $measured]} {
                lappend found "$name unparsed: $measured"
            } elseif {abs($measured - $value) > $tolerance} {
                lappend found "$name = $measured, expected $value"
            }
        }
        return $found
    }

    # Describe a run that must fail with the given message and print no figure
    proc refusal {result message} {
        set found [list]
        if {[dict get $result status] ne "1"} {
            lappend found "status [dict get $result status]"
        }
        if {[string first $message [dict get $result log]] < 0} {
            lappend found "no message \"$message\""
        }
        set figures [dict keys [dict get $result figures]]
        if {[llength $figures]} {
            lappend found "printed $figures"
        }
        return $found
    }

    # Benches and their measurement blocks
    foreach bench {midlevel startup tracking noload} {
        test bench-1.$bench "$bench deck runs its own measurement block" -body {
            set handle [open [file join $root benches $bench.sp]]
            set deck [read $handle]
            close $handle
            regexp -line "^\\.include \\\$ROOT/benches/meas/$bench\\.inc\$" $deck
        } -result 1
    }

    # Midlevel figures just past their limits
    test midlevel-1.1 {deviation just above 5 % at VDD 3.0 V, spike before the window ignored} -body {
        set result [run_case midlevel_dev_over]
        set found [misses $result {
            mid_dev_pct 5.05 0.002
            ripple_mv 75.75 0.01
            mid_avg_mv 9.46875 0.01
            idd_ua 100.0 0.01
        }]
        if {[dict exists [dict get $result figures] eff_pct]} {
            lappend found "eff_pct printed for a sunk load"
        }
        set found
    } -result {}

    test midlevel-1.2 {ripple just above 100 mV, dip before the window ignored} -body {
        misses [run_case midlevel_ripple_over] {
            ripple_mv 100.5 0.01
            mid_dev_pct 3.060606 0.001
            mid_avg_mv 0.0625 0.005
            idd_ua 1000.0 0.1
            eff_pct 17.500663 0.005
        }
    } -result {}

    # Worst deviation in both orders
    test midlevel-1.3 {larger excursion above VDD/2 first} -body {
        misses [run_case midlevel_above_first] {
            mid_dev_pct 4.0 0.001
            ripple_mv 115.5 0.01
            mid_avg_mv 2.0625 0.005
            idd_ua 100.0 0.01
        }
    } -result {}

    test midlevel-1.4 {larger excursion below VDD/2 first} -body {
        misses [run_case midlevel_below_first] {
            mid_dev_pct 4.0 0.001
            ripple_mv 115.5 0.01
            mid_avg_mv -2.0625 0.005
            idd_ua 100.0 0.01
        }
    } -result {}

    # Efficiency against a hand calculation
    # MID sits at 3.3 V - 4 kOhm * 350 uA = 1.9 V, so P(MID) = 1.9 V * 350 uA = 665.0 uW,
    # and the supply gives P(VDD) = 3.3 V * 350 uA = 1155.0 uW.
    # The clock (period T = 88.57710 ns, 0.2 ns edges, flat top T/2 - 0.2 ns) into 10 kOhm
    # gives 3.3^2 / 10 kOhm * (T/2 - 0.2 ns + 0.4 ns / 3) / T = 1.089 mW * 0.4992474 = 543.68 uW.
    # eff_pct = 100 * 665.0 / (1155.0 + 543.68) = 39.148 (57.576 without the clock).
    test midlevel-2.1 {efficiency of a resistor from VDD with a clocked load} -body {
        misses [run_case midlevel_eff_hand] {
            eff_pct 39.148 0.005
            idd_ua 350.0 0.01
            mid_avg_mv 250.0 0.01
            mid_dev_pct 15.151515 0.001
            ripple_mv 0.0 0.001
        }
    } -result {}

    test midlevel-2.2 {efficiency just below 60 %} -body {
        misses [run_case midlevel_eff_below] {
            eff_pct 59.9 0.005
            idd_ua 350.0 0.01
        }
    } -result {}

    # Missing or garbled input
    test midlevel-3.1 {no MID net fails} -body {
        refusal [run_case midlevel_no_mid] "ERROR midlevel"
    } -result {}

    test midlevel-3.2 {no clock source fails} -body {
        refusal [run_case midlevel_no_clock] "ERROR midlevel"
    } -result {}

    test midlevel-3.3 {run shorter than the window fails} -body {
        refusal [run_case midlevel_short_run] "before the window ends"
    } -result {}

    # Float of MID just past the 3.5 ns budget
    # The cases give the fully-on currents as 40 uA for SA2 and 200 uA for SB1,
    # so the bound is 4 uA and 20 uA.
    test midlevel-4.1 {float just above 3.5 ns, SB1A off to SA2A on} -body {
        misses [run_case midlevel_float_over] {
            float_ns 3.51 0.001
            mid_dev_pct 0.0 0.001
        }
    } -result {}

    # Longest float in both orders
    test midlevel-4.2 {longer float second} -body {
        misses [run_case midlevel_float_second_longer] {float_ns 2.4 0.001}
    } -result {}

    test midlevel-4.3 {longer float first} -body {
        misses [run_case midlevel_float_first_longer] {float_ns 2.4 0.001}
    } -result {}

    # Each switch type crossing the bound falling and rising
    test midlevel-4.4 {float from SB1B falling through the bound to SA2B rising through it} -body {
        misses [run_case midlevel_float_from_sb1] {float_ns 1.7 0.001}
    } -result {}

    test midlevel-4.5 {float from SA2A falling through the bound to SB1A rising through it} -body {
        misses [run_case midlevel_float_from_sa2] {float_ns 2.75 0.001}
    } -result {}

    # Bound crossed down and back up by one switch
    # The second dip holds 0.15 of the fully-on current for 4 ns and must not count.
    test midlevel-4.6 {dip of SB1B below the bound and back} -body {
        misses [run_case midlevel_float_glitch] {float_ns 1.0 0.001}
    } -result {}

    # Window edges
    # The 10 ns float before the window is ignored, and the one across its
    # start counts only 180.5 - 177.154195 = 3.345805 ns.
    test midlevel-4.7 {float before the window ignored, float across its start clipped} -body {
        misses [run_case midlevel_float_window_start] {float_ns 3.345805 0.001}
    } -result {}

    test midlevel-4.11 {float still open when the window ends} -body {
        misses [run_case midlevel_float_window_end] {float_ns 2.462585 0.001}
    } -result {}

    # The float ends at 532 ns, inside the step from 530.536 to 532.584 ns that
    # crosses the window end at 531.462585 ns, so it counts 11.462585 ns.
    test midlevel-4.12 {float ending in the step across the window end} -body {
        misses [run_case midlevel_float_past_end] {float_ns 11.462585 0.001}
    } -result {}

    test midlevel-4.8 {make before break gives no float} -body {
        misses [run_case midlevel_float_overlap] {float_ns 0.0 1e-6}
    } -result {}

    # Float against a hand reading
    # SB1A falls linearly from 180 uA at 200 ns to 0 at 203 ns and crosses 20 uA at
    # 200 + 3 * 160 / 180 = 202.666667 ns. SA2A rises from 0 at 203 ns to 35 uA at
    # 207 ns and crosses 4 uA at 203 + 4 * 4 / 35 = 203.457143 ns. The float is 0.790476 ns.
    test midlevel-4.9 {float of a hand-read waveform} -body {
        misses [run_case midlevel_float_hand] {float_ns 0.790476 0.001}
    } -result {}

    # Currents just inside and just past the bound
    # Inside, only the 1.0 ns float from 451.5 to 452.5 ns counts. Past it, MID
    # floats from the window start until SB1B rises through 20 uA on its way
    # from 19.8 uA to 200 uA, at 449 + 0.2 / 180.2 = 449.001110 ns, which is
    # 449.001110 - 177.154195 = 271.846915 ns. Either current read against the
    # other type's fully-on current would change both figures.
    test midlevel-4.13 {SA2A and SB1B at 0.101 of their fully-on current count as on} -body {
        misses [run_case midlevel_float_bound_inside] {float_ns 1.0 0.001}
    } -result {}

    test midlevel-4.14 {SA2A and SB1B at 0.099 of their fully-on current count as off} -body {
        misses [run_case midlevel_float_bound_past] {float_ns 271.846915 0.001}
    } -result {}

    # Missing or garbled sense currents
    test midlevel-4.10 {no SB1B sense current fails} -body {
        refusal [run_case midlevel_float_no_sense] "no vector sense_sb1b"
    } -result {}

    test midlevel-4.15 {no fully-on SA2 current fails} -body {
        refusal [run_case midlevel_float_no_full] "no vector sense_sa2_on"
    } -result {}

    test midlevel-4.16 {fully-on SB1 current of the wrong sign fails} -body {
        refusal [run_case midlevel_float_full_reversed] "fully-on current sense_sb1_on"
    } -result {}

    # Sense replicas against the DC deck
    # Both decks run the kit's models at tt. The slow ramp checks that a replica
    # crosses the bound at the drive where the swept switch of the DC deck does,
    # and the 0.3 ns edges that the displacement current of its gate is not read.
    test switch-1.1 {replicas cross the bound within 10 mV of the DC deck, tt} -body {
        set bounds [run_bench_tt switch_ron]
        set ramps [run_case switch_sense_ramp]
        set found [misses $bounds {}]
        set figures [dict get $bounds figures]
        foreach type {sa2 sb1} {
            set name bound_${type}_v
            if {![dict exists $figures $name]} {
                lappend found "$name missing"
                continue
            }
            set bound [dict get $figures $name]
            if {![string is double -strict $bound]} {
                lappend found "$name unparsed: $bound"
                continue
            }
            puts "benches: $name = $bound"
            lappend found {*}[misses $ramps [list \
                    slow_${type}_v $bound 0.010 \
                    rise_${type}_v $bound 0.010 \
                    fall_${type}_v $bound 0.010]]
        }
        lsort -unique $found
    } -result {}

    # Startup figures just past their limits
    test startup-1.1 {t95 just above 50 us after an early false crossing} -body {
        misses [run_case startup_t95_over] {
            t95_us 50.875 0.002
            mid_dev_pct 0.0 0.001
        }
    } -result {}

    test startup-1.2 {MID pushed above its final level settles from above} -body {
        misses [run_case startup_pushed_up] {
            t95_us 37.642857 0.002
            mid_dev_pct 0.0 0.001
        }
    } -result {}

    test startup-1.3 {deviation just above 5 % at 100 us, VDD 3.0 V} -body {
        misses [run_case startup_dev_over] {
            mid_dev_pct 5.05 0.002
            t95_us 100.040198 0.002
        }
    } -result {}

    # Worst deviation in both orders
    test startup-1.4 {larger excursion above VDD/2 first} -body {
        misses [run_case startup_above_first] {
            mid_dev_pct 4.0 0.001
            t95_us 9.5 0.002
        }
    } -result {}

    test startup-1.5 {larger excursion below VDD/2 first} -body {
        misses [run_case startup_below_first] {
            mid_dev_pct 4.0 0.001
            t95_us 9.5 0.002
        }
    } -result {}

    # Missing or garbled input
    test startup-2.1 {no MID net fails} -body {
        refusal [run_case startup_no_mid] "ERROR startup"
    } -result {}

    test startup-2.2 {MID stuck at 0 V fails} -body {
        refusal [run_case startup_dead_mid] "no band to settle into"
    } -result {}

    test startup-2.3 {MID outside the band at the end fails} -body {
        refusal [run_case startup_unsettled] "ends outside 5 %"
    } -result {}

    # Start-up case decks and their measurement block
    foreach bench {startup_held startup_slow startup_leg_high startup_leg_low startup_dip} {
        test bench-2.$bench "$bench deck runs the hold block with the well junctions" -body {
            set handle [open [file join $root benches $bench.sp]]
            set deck [read $handle]
            close $handle
            expr {[regexp -line {^\.include \$ROOT/benches/wells\.inc$} $deck]
                && [regexp -line {^\.include \$ROOT/benches/meas/startup_hold\.inc$} $deck]}
        } -result 1
    }

    # Hold figures just inside and just past the 5 % band, worst in both orders
    # Inside, MID last enters 5 % of its final level (1.5033 V) on its fall
    # from 1.8 V at 60 us to 1.5 V at 70 us, at 60 + 10 * (1.8 - 1.05 * 1.5033) / 0.3
    # = 67.384 us. The final levels carry the 10 ns excursions in the check
    # period, 0.0033 V above and 0.0035 V below VDD/2.
    test startup_hold-1.1 {MID ends 4.95 % from VDD/2, larger excursions first} -body {
        set result [run_case startup_hold_inside]
        set found [misses $result {
            mid_dev_pct 4.95 0.001
            mid_end_v 1.5033 0.0005
            mid_min_v -0.2 0.0001
            mid_max_v 2.0 0.0001
            t95_us 67.384 0.01
        }]
        if {[string first "outside the 5 % band" [dict get $result log]] >= 0} {
            lappend found "band message printed"
        }
        if {[dict exists [dict get $result figures] mid_held_v]} {
            lappend found "mid_held_v printed with the clock running from 0"
        }
        set found
    } -result {}

    test startup_hold-1.2 {MID ends 5.05 % from VDD/2, larger excursions second} -body {
        set result [run_case startup_hold_outside]
        set found [misses $result {
            mid_dev_pct 5.05 0.001
            mid_end_v 1.4965 0.0005
            mid_min_v -0.2 0.0001
            mid_max_v 2.0 0.0001
        }]
        if {[string first "outside the 5 % band" [dict get $result log]] < 0} {
            lappend found "no band message"
        }
        if {[dict exists [dict get $result figures] t95_us]} {
            lappend found "t95_us printed outside the band"
        }
        set found
    } -result {}

    # Held level
    # MID is 0.6 V from 28.9 us to the clock start at 30 us, 0.9 V before and
    # higher after, so only the last microsecond gives 0.6 V. It then rises
    # through 95 % of 1.5 V at 30 + 10 * 0.825 / 0.9 = 39.167 us.
    test startup_hold-1.3 {held level over the microsecond before the clock} -body {
        misses [run_case startup_hold_held] {
            mid_held_v 0.6 0.0001
            mid_end_v 1.5 0.0001
            mid_dev_pct 0.0 0.001
            mid_min_v 0.0 0.0001
            mid_max_v 1.5 0.0001
            t95_us 39.167 0.002
        }
    } -result {}

    # Missing or short input
    test startup_hold-2.1 {run ending inside the check period fails} -body {
        refusal [run_case startup_hold_short_run] "before the check period ends"
    } -result {}

    test startup_hold-2.2 {no MID net fails} -body {
        refusal [run_case startup_hold_no_mid] "ERROR startup_hold"
    } -result {}

    # Tracking figures just past the limit
    # The base is -20 mV and MID rises to +10.05 mV for 300 ns in the ripple.
    # The spike in the first period and the step after the ripple must not count.
    test tracking-1.1 {change just above 30 mV over a -20 mV base} -body {
        misses [run_case tracking_over] {
            track_err_mv 30.05 0.005
            track_rise_mv 30.05 0.005
            track_fall_mv 0.0 0.005
            track_base_mv -20.0 0.005
            vdd_pp_mv 200.0 0.01
        }
    } -result {}

    # Largest change in both senses and both orders, over a 5 mV base
    foreach {name rise fall} {
        rise_first 12.0 -8.0
        rise_second 12.0 -8.0
        fall_first 8.0 -12.0
        fall_second 8.0 -12.0
    } {
        test tracking-1.$name "largest change, $name" -body {
            misses [run_case tracking_$name] [list \
                    track_err_mv 12.0 0.005 \
                    track_rise_mv $rise 0.005 \
                    track_fall_mv $fall 0.005 \
                    track_base_mv 5.0 0.005]
        } -result {}
    }

    # Switching ripple of MID averaged out
    # A 50 mV sawtooth at the clock period leaves 5.0 mV only where the window
    # spans one period exactly. One analysis step too long or too short leaves
    # about 0.06 mV of it.
    test tracking-1.sawtooth {sawtooth at the clock period cancels, 5 mV step remains} -body {
        misses [run_case tracking_sawtooth] {
            track_err_mv 5.0 0.005
            track_rise_mv 5.0 0.005
            track_fall_mv 0.0 0.005
            track_base_mv -3.0 0.005
        }
    } -result {}

    # Capacitive divider against a hand calculation, ripple edge in both directions
    # With 60 pF from VDD to MID and 40 pF from MID to ground, a step dV of VDD
    # moves MID by 0.6 dV and VDD/2 by 0.5 dV, so a 100 mV step away from the
    # supply's value before the ripple changes MID - VDD/2 by +10 mV upward and
    # -10 mV downward.
    foreach direction {up down} {
        test tracking-2.$direction "capacitive divider, ripple starting $direction" -body {
            misses [run_case tracking_divider_$direction] {
                track_err_mv 10.0 0.005
                track_rise_mv 10.0 0.005
                track_fall_mv -10.0 0.005
                track_base_mv 0.0 0.005
                vdd_pp_mv 200.0 0.01
            }
        } -result {}
    }

    # MID that does not follow the supply
    # A MID held at 1.65 V is 50 mV off VDD/2 in each half of the ripple, and
    # the ripple's average over its own period would hide it (case S2 of the
    # second review).
    test tracking-2.still {MID held still fails the 30 mV limit} -body {
        misses [run_case tracking_still_mid] {
            track_err_mv 50.0 0.005
            track_rise_mv 50.0 0.005
            track_fall_mv -50.0 0.005
            track_base_mv 0.0 0.005
        }
    } -result {}

    # Supply swing just inside and just past 10 % of the deck's ripple
    test tracking-2.swing-inside {VDD swinging 0.218 V for a 0.2 V ripple passes} -body {
        misses [run_case tracking_swing_inside] {
            track_err_mv 0.0 0.005
            vdd_pp_mv 218.0 0.01
        }
    } -result {}

    test tracking-2.swing-over {VDD swinging 0.222 V for a 0.2 V ripple fails} -body {
        refusal [run_case tracking_swing_over] "VDD swings 0.222 V during the ripple, not 0.2 V"
    } -result {}

    # Missing or garbled input
    foreach {name message} {
        no_mid "no vector v(mid)"
        short_run "before the ripple ends"
        no_ripple "VDD swings 0 V during the ripple"
        zero_ripple "the deck's ripple of 0 V is not positive"
        coarse_step "fewer than 20 points per clock period"
        early_ripple "less than one clock period into the run"
    } {
        test tracking-3.$name "$name fails" -body {
            refusal [run_case tracking_$name] $message
        } -result {}
    }

    # No-load supply current just past the stretch limit
    test noload-1.1 {supply current just above 150 uA, spike before the window ignored} -body {
        misses [run_case noload_over] {
            idd_ua 150.5 0.01
            mid_avg_mv 0.0 0.001
            ripple_mv 0.0 0.001
        }
    } -result {}

    # Supply current and MID against a hand calculation
    # 3.3 V / 33 kOhm = 100 uA, and the 1 mA pulse with 0.1 ns edges averages
    # 1 mA x (T/4 + 0.1 ns) / T = 251.129 uA for T = 88.5771 ns. MID swings
    # from VDD/2 - 3 mV to VDD/2 + 7 mV in a triangle, 2 mV above on average.
    test noload-1.2 {resistor and pulsed current from VDD} -body {
        misses [run_case noload_hand] {
            idd_ua 351.129 0.01
            mid_avg_mv 2.0 0.001
            ripple_mv 10.0 0.001
        }
    } -result {}

    # Missing or garbled input
    foreach {name message} {
        no_mid "no vector v(mid)"
        short_run "before the window ends"
        reversed "supply current -100 uA is not positive"
    } {
        test noload-2.$name "$name fails" -body {
            refusal [run_case noload_$name] $message
        } -result {}
    }

    file delete -force $work
    cleanupTests
}

namespace delete ::benches::test
