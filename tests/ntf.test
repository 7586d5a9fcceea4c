# lull::ntf tests

package require tcltest 2.5

namespace eval ::ntf::test {
    namespace import ::tcltest::*

    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases ntf]
    variable kit /opt/pdk
    if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""} {
        set kit $::env(PDK_ROOT)
    }
    lappend ::auto_path [file join $root tcl]
    package require lull

    # Give each test its own output folder
    variable serial 0
    proc fresh {} {
        variable serial
        incr serial
        set directory [file join [temporaryDirectory] ntf-$serial]
        file delete -force $directory
        return $directory
    }

    # Files a failed call left behind, hidden ones included
    proc leftovers {directory} {
        if {![file exists $directory]} {
            return {}
        }
        set names [glob -nocomplain -tails -directory $directory * .*]
        return [lsort [lsearch -all -inline -not -regexp $names {^\.\.?$}]]
    }

    # Compare two lists of numbers within a tolerance
    proc near {expected actual tolerance} {
        if {[llength $expected] != [llength $actual]} {
            return "length [llength $actual], expected [llength $expected]"
        }
        foreach e $expected a $actual {
            if {!(abs($e - $a) <= $tolerance)} {
                return "$actual, expected $expected"
            }
        }
        return ok
    }

    # Read the values of a record, skipping its header
    proc readRecord {path} {
        set channel [open $path]
        set values {}
        foreach line [split [read $channel] \n] {
            if {$line ne "" && ![string match #* $line]} {
                lappend values $line
            }
        }
        close $channel
        return $values
    }

    # In-band SQNR by a direct DFT written apart from the FFT script
    proc dftSqnr {values cycles bitRate} {
        set count [llength $values]
        set signal 0.0
        set noise 0.0
        set pi [expr {acos(-1.0)}]
        for {set k 1} {$k * $bitRate / $count <= 20000.0} {incr k} {
            if {$k * $bitRate / $count < 20.0} {
                continue
            }
            set re 0.0
            set im 0.0
            set n 0
            foreach value $values {
                set angle [expr {2.0 * $pi * $k * $n / $count}]
                set re [expr {$re + $value * cos($angle)}]
                set im [expr {$im - $value * sin($angle)}]
                incr n
            }
            set power [expr {$re * $re + $im * $im}]
            if {$k == $cycles} {
                set signal $power
            } else {
                set noise [expr {$noise + $power}]
            }
        }
        return [expr {10.0 * log10($signal / $noise)}]
    }

    # Pulse response of the continuous-time loop by Runge-Kutta integration
    #
    # y = 1 over the first bit and 0 after, u = 0, and the negated quantizer
    # state is sampled at the end of each bit.
    proc pulseResponse {form a0 a1 count} {
        set equations [lull::ntf::StateEquations $form $a0 $a1]
        set A [dict get $equations A]
        set by [dict get $equations by]
        set steps 64
        set h [expr {1.0 / $steps}]
        set state {0.0 0.0}
        set samples {}
        for {set bit 0} {$bit < $count} {incr bit} {
            set y [expr {$bit == 0 ? 1.0 : 0.0}]
            for {set step 0} {$step < $steps} {incr step} {
                set k1 [derivative $A $by $y $state]
                set k2 [derivative $A $by $y [axpy [expr {$h / 2}] $k1 $state]]
                set k3 [derivative $A $by $y [axpy [expr {$h / 2}] $k2 $state]]
                set k4 [derivative $A $by $y [axpy $h $k3 $state]]
                set next {}
                foreach x $state d1 $k1 d2 $k2 d3 $k3 d4 $k4 {
                    lappend next [expr {$x + $h / 6.0 * ($d1 + 2 * $d2 + 2 * $d3 + $d4)}]
                }
                set state $next
            }
            lappend samples [expr {-[lindex $state end]}]
        }
        return $samples
    }
    proc derivative {A by y state} {
        set result {}
        foreach row $A b $by {
            set value [expr {$b * $y}]
            foreach a $row x $state {
                set value [expr {$value + $a * $x}]
            }
            lappend result $value
        }
        return $result
    }
    proc axpy {scale direction state} {
        set result {}
        foreach d $direction x $state {
            lappend result [expr {$x + $scale * $d}]
        }
        return $result
    }

    # Run a Tcl script inside another program and read what it wrote
    proc runInside {program script directory} {
        variable root
        variable kit
        file mkdir $directory
        set path [file join $directory script.tcl]
        set channel [open $path w]
        puts $channel [string map [list @TCL@ [file join $root tcl] @DIR@ $directory] $script]
        close $channel
        switch -- $program {
            magic {
                set command [list magic -dnull -noconsole \
                        -rcfile [file join $kit sky130A libs.tech magic sky130A.magicrc] $path]
            }
            xschem {
                set command [list xschem -x -q --script $path]
            }
        }
        puts "ntf: running lull::ntf inside $program"
        catch {exec {*}$command < /dev/null > [file join $directory $program.log] 2>@1}
        set result [file join $directory result.txt]
        if {![file exists $result]} {
            return "no result, log: [exec tail -n 5 [file join $directory $program.log]]"
        }
        set channel [open $result]
        set text [string trim [read $channel]]
        close $channel
        return $text
    }

    # Run the SQNR script alone
    proc sqnrScript {path args} {
        variable root
        set script [file join $root tcl lull sqnr.py]
        set status [catch {exec python3 $script $path {*}$args 2>@1} output]
        return [list $status [string trim $output]]
    }

    # Write a record of numbers
    proc writeRecord {path values} {
        file mkdir [file dirname $path]
        set channel [open $path w]
        puts $channel "# test record"
        puts $channel [join $values \n]
        close $channel
        return $path
    }

    puts "ntf: loop filter coefficients"

    test ntf-1.1 {the architecture form gives H(z) = (2z - 1)/(4(z - 1)^2) and its NTF} -body {
        set result [lull::ntf -order 2 -a0 0.5 -a1 0.5 -record 0 -dir [fresh]]
        list [near {0.5 -0.25} [dict get $result h num] 1e-12] \
                [near {1 -2 1} [dict get $result h den] 1e-12] \
                [near {1 -2 1} [dict get $result ntf num] 1e-12] \
                [near {1 -1.5 0.75} [dict get $result ntf den] 1e-12] \
                [near [expr {sqrt(0.75)}] [dict get $result pole_radius] 1e-12]
    } -result {ok ok ok ok ok}

    # z^2 - 1.5 z + 0.75 has the roots 0.75 +- j sqrt(0.1875) = 0.75 +- j 0.4330,
    # and z^2 - 3 z + 2 the roots 2 and 1
    test ntf-1.roots {both roots of a quadratic, complex and real, by hand} -body {
        list [lmap pair [lull::ntf::QuadraticRoots -1.5 0.75] {lmap part $pair {format %.4f $part}}] \
                [lmap pair [lull::ntf::QuadraticRoots -3.0 2.0] {lmap part $pair {format %.4f $part}}]
    } -result {{{0.7500 0.4330} {0.7500 -0.4330}} {{2.0000 0.0000} {1.0000 0.0000}}}

    test ntf-1.2 {other gains give a1/(z - 1) + a0 a1/(z - 1)^2} -body {
        set result [lull::ntf -order 2 -a0 0.25 -a1 0.8 -record 0 -dir [fresh]]
        list [near {0.8 -0.6} [dict get $result h num] 1e-12] \
                [near {1 -2 1} [dict get $result h den] 1e-12] \
                [near {1 -1.2 0.4} [dict get $result ntf den] 1e-12]
    } -result {ok ok ok}

    test ntf-1.3 {the dissertation form gives H(z) = (3z - 1)/(4(z - 1)^2)} -body {
        set result [lull::ntf -order 2 -a0 0.5 -a1 0.5 -form dissertation -record 0 -dir [fresh]]
        list [near {0.75 -0.25} [dict get $result h num] 1e-12] \
                [near {1 -2 1} [dict get $result h den] 1e-12] \
                [near {1 -1.25 0.75} [dict get $result ntf den] 1e-12]
    } -result {ok ok ok}

    test ntf-1.4 {the coefficients are written to ntf.json} -body {
        package require json
        set directory [fresh]
        lull::ntf -order 2 -a0 0.5 -a1 0.5 -record 0 -dir $directory
        set channel [open [file join $directory ntf.json]]
        set data [json::json2dict [read $channel]]
        close $channel
        list [dict get $data command] [near {0.5 -0.25} [dict get $data h num] 1e-12] \
                [near {1 -1.5 0.75} [dict get $data ntf den] 1e-12] [dict get $data record]
    } -result {lull::ntf ok ok null}

    test ntf-1.5 {the matrix exponential of a rotation matches cos and sin} -body {
        set phi [lull::Expm {{0.0 -3.0} {3.0 0.0}}]
        near [list [expr {cos(3.0)}] [expr {-sin(3.0)}] [expr {sin(3.0)}] [expr {cos(3.0)}]] \
                [concat {*}$phi] 1e-12
    } -result ok

    puts "ntf: the mapped loop against an integrated pulse response"

    test ntf-2.1 {the architecture form's impulse response matches the integrated loop} -body {
        set result [lull::ntf -order 2 -a0 0.5 -a1 0.5 -record 0 -dir [fresh]]
        set mapped [lull::ntf::ImpulseResponse [dict get $result h num] [dict get $result h den] 9]
        near [lrange $mapped 1 end] [pulseResponse architecture 0.5 0.5 8] 1e-9
    } -result ok

    test ntf-2.2 {the dissertation form's impulse response matches the integrated loop} -body {
        set result [lull::ntf -order 2 -a0 0.5 -a1 0.5 -form dissertation -record 0 -dir [fresh]]
        set mapped [lull::ntf::ImpulseResponse [dict get $result h num] [dict get $result h den] 9]
        near [lrange $mapped 1 end] [pulseResponse dissertation 0.5 0.5 8] 1e-9
    } -result ok

    test ntf-2.3 {the integrated response tells the two forms apart} -body {
        set result [lull::ntf -order 2 -a0 0.5 -a1 0.5 -record 0 -dir [fresh]]
        set mapped [lull::ntf::ImpulseResponse [dict get $result h num] [dict get $result h den] 9]
        near [lrange $mapped 1 end] [pulseResponse dissertation 0.5 0.5 8] 1e-9
    } -match glob -result {* expected *}

    test ntf-2.4 {the first samples of the impulse response are the hand values} -body {
        near {0 0.5 0.75 1.0 1.25} [lull::ntf::ImpulseResponse {0.5 -0.25} {1 -2 1} 5] 1e-12
    } -result ok

    # H(z) = (0.5 z - 0.25)/(z - 1)^2 gives h(n) = (n + 1)/4 after h(0) = 0
    test ntf-2.5 {a denominator that is not monic gives the same response} -body {
        set hand {0 0.5 0.75 1.0 1.25 1.5 1.75}
        list [near $hand [lull::ntf::ImpulseResponse {2 -1} {4 -8 4} 7] 1e-12] \
                [near $hand [lull::ntf::ImpulseResponse {0.25 -0.125} {0.5 -1 0.5} 7] 1e-12]
    } -result {ok ok}

    puts "ntf: the pinned record and its SQNR"

    test ntf-3.1 {the pinned record has the ideal SQNR of the architecture} -body {
        set directory [fresh]
        set result [lull::ntf -order 2 -a0 0.5 -a1 0.5 -dir $directory]
        set values [readRecord [file join $directory bits_65536.txt]]
        list [format %.1f [dict get $result record sqnr_db]] [llength $values] \
                [lsort -unique $values] [format %.1f [dict get $result record tone_hz]]
    } -result {71.1 65536 {-1 0 1} 990.5}

    test ntf-3.2 {the short record's SQNR agrees with a direct DFT of the file} -body {
        set directory [fresh]
        set result [lull::ntf -order 2 -a0 0.5 -a1 0.5 -bits 8192 -cycles 3 -dir $directory]
        set values [readRecord [file join $directory bits_8192.txt]]
        set direct [dftSqnr $values 3 2822400.0]
        puts [format "ntf: short record %.4f dB by FFT, %.4f dB by direct DFT" \
                [dict get $result record sqnr_db] $direct]
        expr {abs($direct - [dict get $result record sqnr_db]) < 0.001}
    } -result 1

    test ntf-3.3 {a tone near 5.9 kHz gives less than 66 dB, so nothing is written} -body {
        set directory [fresh]
        set status [catch {lull::ntf -order 2 -a0 0.5 -a1 0.5 -cycles 137 -dir $directory} message]
        list $status $message [leftovers $directory]
    } -match glob -result {1 {*ideal SQNR of 137 cycles in 65536 bits is 58.* below 66 dB} {}}

    test ntf-3.4 {a tone just below 66 dB fails} -body {
        set directory [fresh]
        set status [catch {lull::ntf -order 2 -a0 0.5 -a1 0.5 -bits 16384 -cycles 19 -dir $directory} message]
        list $status $message [leftovers $directory]
    } -match glob -result {1 {*is 64.9* dB, below 66 dB} {}}

    test ntf-3.5 {a tone just above 66 dB passes} -body {
        set result [lull::ntf -order 2 -a0 0.5 -a1 0.5 -bits 16384 -cycles 17 -dir [fresh]]
        format %.1f [dict get $result record sqnr_db]
    } -result 66.0

    test ntf-3.6 {the verdict fails just below 66 dB and on NaN, and passes at 66 dB} -body {
        set outcome {}
        foreach value {65.999 66.0 nan} {
            lappend outcome [catch {lull::ntf::CheckSqnr $value test} message] $message
        }
        set outcome
    } -result {1 {the ideal SQNR of test is 65.999 dB, below 66 dB} 0 66.0\
            1 {the ideal SQNR of test is NaN, below 66 dB}}

    # Check the printed figure on each side of the limit
    #
    # A failing value prints nothing and gives the message, a passing one gives
    # itself back and prints the SQNR line of its record. 65.99999999999999 and
    # 66.00000000000001 are the neighbours of 66 as doubles.
    foreach {name value status text} {
        two-decimals   65.994            1 {the ideal SQNR of test is 65.99 dB, below 66 dB}
        three-decimals 65.999            1 {the ideal SQNR of test is 65.999 dB, below 66 dB}
        four-decimals  65.9999           1 {the ideal SQNR of test is 65.9999 dB, below 66 dB}
        eight-decimals 65.99999999       1 {the ideal SQNR of test is 65.99999999 dB, below 66 dB}
        last-below     65.99999999999999 1 {the ideal SQNR of test is 65.99999999999999 dB, below 66 dB}
        at-limit       66.0              0 {  ideal SQNR 20 Hz to 20 kHz  66.00 dB (at least 66 dB)}
        first-above    66.00000000000001 0 {  ideal SQNR 20 Hz to 20 kHz  66.00 dB (at least 66 dB)}
        above          66.004            0 {  ideal SQNR 20 Hz to 20 kHz  66.00 dB (at least 66 dB)}
    } {
        set outcome [expr {$status ? "fails" : "passes"}]
        test ntf-3.6.$name "an ideal SQNR of $value dB $outcome and reads so" -body {
            set caught [catch {lull::ntf::CheckSqnr $value test} message]
            if {!$caught} {
                lull::ntf::PrintRecord [dict create file bits_16384.txt bits 16384 cycles 17 \
                        tone_hz 2928.5 amplitude 0.5 bit_rate_hz 2822400.0 sqnr_db $message]
            }
            list $caught $message
        } -match glob -result [list $status [expr {$status ? $text : $value}]] \
                -output [expr {$status ? "" : "*\n$text\n"}]
    }

    test ntf-3.7 {the dissertation form overloads at the pinned tone and writes nothing} -body {
        set directory [fresh]
        set status [catch {lull::ntf -order 2 -a0 0.5 -a1 0.5 -form dissertation -dir $directory} message]
        list $status $message [leftovers $directory]
    } -match glob -result {1 {*below 66 dB} {}}

    test ntf-3.8 {an input beyond the loop's range overloads the modulator and writes nothing} -body {
        set directory [fresh]
        set status [catch {lull::ntf -order 2 -a0 0.5 -a1 0.5 -form dissertation \
                -amplitude 0.6 -bits 8192 -cycles 3 -dir $directory} message]
        list $status $message [leftovers $directory]
    } -match glob -result {1 {lull::ntf: the modulator overloaded at bit *} {}}

    puts "ntf: the SQNR script"

    test ntf-4.1 {two tones 40 dB apart give 40 dB, with DC and an out-of-band tone ignored} -body {
        set values {}
        set pi [expr {acos(-1.0)}]
        for {set n 0} {$n < 8192} {incr n} {
            lappend values [expr {0.1 + 0.5 * sin(2 * $pi * 3 * $n / 8192) \
                    + 0.005 * sin(2 * $pi * 40 * $n / 8192) \
                    + 0.3 * sin(2 * $pi * 2000 * $n / 8192)}]
        }
        set path [writeRecord [file join [fresh] tones.txt] $values]
        sqnrScript $path --bits 8192 --cycles 3 --fbit 2822400 --band 20 20000
    } -result {0 {sqnr_db 40.0000}}

    test ntf-4.2 {the script fails on a missing file} -body {
        sqnrScript [file join [fresh] none.txt] --bits 8192 --cycles 3 --fbit 2822400 --band 20 20000
    } -match glob -result {1 *No such file*}

    test ntf-4.3 {the script fails on a garbled line} -body {
        sqnrScript [file join $cases garbled_bits.txt] --bits 12 --cycles 1 --fbit 2822400 --band 20 20000
    } -match glob -result {1 {*garbled_bits.txt:6: not a number*}}

    test ntf-4.3.nan {the script fails on a NaN line} -body {
        set path [writeRecord [file join [fresh] nan.txt] [list 0 1 nan -1]]
        sqnrScript $path --bits 4 --cycles 1 --fbit 2822400 --band 20 20000
    } -match glob -result {1 {*nan.txt:4: not a finite number*}}

    test ntf-4.4 {the script fails on a record of the wrong length} -body {
        sqnrScript [file join $cases short_bits.txt] --bits 8192 --cycles 3 --fbit 2822400 --band 20 20000
    } -match glob -result {1 {*holds 16 values, not 8192*}}

    test ntf-4.5 {the script fails when the tone lies outside the band} -body {
        set values [lrepeat 8192 0]
        set path [writeRecord [file join [fresh] zero.txt] $values]
        sqnrScript $path --bits 8192 --cycles 100 --fbit 2822400 --band 20 20000
    } -match glob -result {1 *outside the band*}

    test ntf-4.6 {the script fails on a record without a tone} -body {
        set values [lrepeat 8192 0]
        set path [writeRecord [file join [fresh] zero.txt] $values]
        sqnrScript $path --bits 8192 --cycles 3 --fbit 2822400 --band 20 20000
    } -match glob -result {1 *no tone*}

    test ntf-4.7 {the command fails when the script cannot run} -setup {
        set saved $::env(PATH)
        set ::env(PATH) /nonexistent
    } -body {
        set directory [fresh]
        set status [catch {lull::ntf -order 2 -a0 0.5 -a1 0.5 -bits 8192 -cycles 3 -dir $directory} message]
        list $status $message [leftovers $directory]
    } -cleanup {
        set ::env(PATH) $saved
    } -match glob -result {1 {*SQNR of * could not be computed*} {}}

    # Put a stand-in python3 first on the path
    proc fakePython {body} {
        set directory [file join [temporaryDirectory] fake-python]
        file mkdir $directory
        set path [file join $directory python3]
        set channel [open $path w]
        puts $channel "#!/bin/sh\n$body"
        close $channel
        file attributes $path -permissions 0755
        return $directory
    }

    foreach {name body} {
        garbled {echo "sqnr_db seventy"}
        silent  {exit 0}
        extra   {echo "sqnr_db 71.1"; echo "sqnr_db 80.0"}
    } {
        test ntf-4.8.$name "the command fails when the SQNR script prints $name output" -setup {
            set saved $::env(PATH)
            set ::env(PATH) [fakePython $body]:$saved
        } -body {
            set directory [fresh]
            set status [catch {lull::ntf -order 2 -a0 0.5 -a1 0.5 -bits 8192 -cycles 3 -dir $directory} message]
            list $status $message [leftovers $directory]
        } -cleanup {
            set ::env(PATH) $saved
        } -match glob -result {1 {*printed an unreadable line*} {}}
    }

    puts "ntf: options past their limits, and at them"

    # Check each limit from both sides
    #
    # A row at an accepted edge expects no error and leaves only ntf.json.
    # Rows with -record 0 skip the record, so only the option checks run.
    foreach {name arguments status pattern} {
        missing      {-order 2 -a0 0.5}                  1 {*missing option -a1}
        text         {-order 2 -a0 half -a1 0.5}         1 {*-a0 must be a number, got 'half'}
        order        {-order 3 -a0 0.5 -a1 0.5}          1 {*order 3 is not supported*}
        order-text   {-order two -a0 0.5 -a1 0.5}        1 {*-order must be an integer*}
        unstable     {-order 2 -a0 0.5 -a1 3}            1 {*loop is unstable*radius 1.3660*}
        past-radius  {-order 2 -a0 1.01 -a1 0.5}         1 {*loop is unstable*}
        negative     {-order 2 -a0 -0.5 -a1 0.5}         1 {*-a0 must be positive*}
        unknown      {-order 2 -a0 0.5 -a1 0.5 -gain 2}  1 {*unknown option -gain*}
        form         {-order 2 -a0 0.5 -a1 0.5 -form paper} 1 {*-form must be one of*}
        repeat       {-order 2 -a0 0.5 -a1 0.5 -cycles 24} 1 {*repeat within the record*}
        band         {-order 2 -a0 0.5 -a1 0.5 -cycles 475} 1 {*outside the band*}
        amplitude    {-order 2 -a0 0.5 -a1 0.5 -amplitude 1.2} 1 {*-amplitude must lie between 0 and 1*}
        sources      {-order 2 -a0 0.5 -a1 0.5 -record 0 -sources 1} 1 {*-sources 1 needs -record 1}
        infinite     {-order 2 -a0 inf -a1 0.5}          1 {*-a0 must be a number, got 'inf'}
        not-a-number {-order 2 -a0 0.5 -a1 nan}          1 {*-a1 must be a number, got 'nan'}
        overflow     {-order 2 -a0 1e200 -a1 1e200}      1 {*state matrix is not finite*}
        edge         {-order 2 -a0 0.5 -a1 0.5 -sources 1 -trise 0} 1 {*-trise must be positive*}
        bits-255     {-order 2 -a0 0.5 -a1 0.5 -record 0 -bits 255 -cycles 1}
                1 {*-bits must lie between 256 and 4194304, got 255}
        bits-256     {-order 2 -a0 0.5 -a1 0.5 -record 0 -bits 256 -cycles 1} 0 {*pole_radius*}
        bits-4194305 {-order 2 -a0 0.5 -a1 0.5 -record 0 -bits 4194305 -cycles 31}
                1 {*-bits must lie between 256 and 4194304, got 4194305}
        bits-4194304 {-order 2 -a0 0.5 -a1 0.5 -record 0 -bits 4194304 -cycles 31} 0 {*pole_radius*}
        cycles-0     {-order 2 -a0 0.5 -a1 0.5 -record 0 -cycles 0} 1 {*-cycles must be positive, got 0}
        cycles-1     {-order 2 -a0 0.5 -a1 0.5 -record 0 -cycles 1} 0 {*pole_radius*}
        amplitude-0  {-order 2 -a0 0.5 -a1 0.5 -record 0 -amplitude 0}
                1 {*-amplitude must lie between 0 and 1 (full scale), got 0.0}
        amplitude-least {-order 2 -a0 0.5 -a1 0.5 -record 0 -amplitude 1e-6} 0 {*pole_radius*}
        amplitude-1  {-order 2 -a0 0.5 -a1 0.5 -record 0 -amplitude 1}
                1 {*-amplitude must lie between 0 and 1 (full scale), got 1.0}
        amplitude-most {-order 2 -a0 0.5 -a1 0.5 -record 0 -amplitude 0.999999} 0 {*pole_radius*}
        fclk-0       {-order 2 -a0 0.5 -a1 0.5 -record 0 -fclk 0} 1 {*-fclk must be positive, got 0.0}
        fclk-least   {-order 2 -a0 0.5 -a1 0.5 -record 0 -fclk 1e-300}
                1 {lull::ntf: the tone at 0.0 Hz lies outside the band of 20 Hz to 20000 Hz}
        trise-half   {-order 2 -a0 0.5 -a1 0.5 -record 0 -fclk 8e6 -bits 256 -cycles 1 -trise 2.5e-7}
                1 {*-trise must be positive and shorter than half a bit, got 2.5e-7}
        trise-most   {-order 2 -a0 0.5 -a1 0.5 -record 0 -fclk 8e6 -bits 256 -cycles 1 -trise 2.49999e-7}
                0 {*pole_radius*}
        tclk0-early  {-order 2 -a0 0.5 -a1 0.5 -record 0 -tclk0 -1e-15}
                1 {*-tclk0 must not be negative, got -1e-15}
        tclk0-0      {-order 2 -a0 0.5 -a1 0.5 -record 0 -tclk0 0} 0 {*pole_radius*}
    } {
        set written [expr {$status ? {} : {ntf.json}}]
        set outcome [expr {$status ? "fails and writes nothing" : "is accepted"}]
        test ntf-5.$name "lull::ntf $arguments $outcome" -body {
            set directory [fresh]
            set caught [catch {lull::ntf {*}$arguments -dir $directory} message]
            list $caught [string match $pattern $message] $message [leftovers $directory]
        } -match glob -result [list $status 1 * $written]
    }

    test ntf-5.odd {an option without a value fails and writes nothing} -setup {
        set saved [pwd]
        set directory [fresh]
        file mkdir $directory
        cd $directory
    } -body {
        list [catch {lull::ntf -order 2 -a0 0.5 -a1} message] $message [leftovers $directory]
    } -cleanup {
        cd $saved
    } -result {1 {lull::ntf: option -a1 has no value} {}}

    test ntf-5.stable-edge {a0 just below 1 keeps the loop stable} -body {
        set result [lull::ntf -order 2 -a0 0.99 -a1 0.5 -record 0 -dir [fresh]]
        expr {[dict get $result pole_radius] < 1.0 && [dict get $result pole_radius] > 0.99}
    } -result 1

    test ntf-5.radius-order {the largest pole radius is found in either order} -body {
        list [format %.3f [lull::ntf::PoleRadius {1 0.7 -0.6}]] \
                [format %.3f [lull::ntf::PoleRadius {1 -0.7 -0.6}]]
    } -result {1.200 1.200}

    test ntf-5.numbers {numbers take SPICE suffixes and reject text} -body {
        set outcome [list [lull::Number 11.2896meg] [format %.3g [lull::Number 0.2n]] [lull::Number 1m]]
        foreach text {3volts -Inf 1e999} {
            lappend outcome [catch {lull::Number $text} message] $message
        }
        set outcome
    } -result {11289600.0 2e-10 0.001 1 {not a number: '3volts'} 1 {not a number: '-Inf'}\
            1 {not a number: '1e999'}}

    puts "ntf: UP and DN sources"

    # Edges of one PWL source of the sources file as {direction start stop}, in ns
    proc pwlEdges {text name} {
        regsub -all {\n\+} $text { } joined
        if {![regexp "\nV${name}bit ${name}bit 0 PWL\\((\[^)\]*)\\)" $joined -> body]} {
            return -code error "no PWL source V${name}bit"
        }
        set edges {}
        set previous {}
        foreach {time value} [regexp -all -inline {\S+} $body] {
            if {![regexp {^(\d+(?:\.\d+)?)(n?)$} $time -> number unit] || $value ni {0 1}} {
                return -code error "unreadable PWL point '$time $value' in V${name}bit"
            }
            set time [expr {$unit eq "n" ? double($number) : $number * 1e9}]
            if {$previous ne ""} {
                lassign $previous start level
                if {$value > $level} {
                    lappend edges [list rising $start $time]
                } elseif {$value < $level} {
                    lappend edges [list falling $start $time]
                }
            }
            set previous [list $time $value]
        }
        return $edges
    }

    test ntf-6.1 {every edge of the sources starts on a fourth rising CLK edge and lasts -trise} -body {
        set directory [fresh]
        lull::ntf -order 2 -a0 0.5 -a1 0.5 -bits 8192 -cycles 3 -sources 1 \
                -tclk0 100n -dir $directory
        set values [readRecord [file join $directory bits_8192.txt]]
        set channel [open [file join $directory updn_8192.spice]]
        set text [read $channel]
        close $channel
        set period [expr {4e9 / 11.2896e6}]
        set summary {}
        set bad 0
        foreach name {up dn} level {1 -1} {

            # Edges the record implies, by bit
            set expected {}
            set previous 0
            set bit 0
            foreach value $values {
                set high [expr {$value == $level}]
                if {$high != $previous} {
                    lappend expected [list [expr {$high ? "rising" : "falling"}] $bit]
                }
                set previous $high
                incr bit
            }

            # Edges the source holds, off-grid or slow ones counted as bad
            set found {}
            set counts {rising 0 falling 0}
            foreach edge [pwlEdges $text $name] {
                lassign $edge direction start stop
                set bits [expr {($start - 100.0) / $period}]
                if {abs($bits - round($bits)) > 1e-5 || abs($stop - $start - 0.2) > 1e-5} {
                    incr bad
                }
                lappend found [list $direction [expr {round($bits)}]]
                dict incr counts $direction
            }
            set rising [llength [lsearch -all -index 0 $expected rising]]
            set falling [llength [lsearch -all -index 0 $expected falling]]
            puts "ntf: $name source has [dict get $counts rising] rising and\
                    [dict get $counts falling] falling edges, the record implies $rising and $falling"
            lappend summary $name [expr {$rising > 500 && $falling > 500}] \
                    [expr {[dict get $counts rising] == $rising}] \
                    [expr {[dict get $counts falling] == $falling}] [expr {$found eq $expected}]
        }
        lappend summary $bad
    } -result {up 1 1 1 1 dn 1 1 1 1 0}

    test ntf-6.2 {ngspice reads the sources back as the record} -body {
        set directory [fresh]
        lull::ntf -order 2 -a0 0.5 -a1 0.5 -bits 8192 -cycles 3 -sources 1 \
                -tclk0 100n -dir $directory
        set values [readRecord [file join $directory bits_8192.txt]]
        set period [expr {4.0 / 11.2896e6}]
        set deck [list "* sources read back" \
                ".include [file join $directory updn_8192.spice]" \
                "xbits UP DN VH 0 lull_updn" \
                "Vh VH 0 3.3" \
                ".control" \
                "tran 1n 40u" \
                "set wr_singlescale" \
                "wrdata [file join $directory updn.txt] v(UP) v(DN)" \
                "quit" \
                ".endc" \
                ".end"]
        set channel [open [file join $directory read.sp] w]
        puts $channel [join $deck \n]
        close $channel
        puts "ntf: running ngspice on the sources"
        set channel [open [file join $directory .spiceinit] w]
        puts $channel "set num_threads=1"
        close $channel
        set here [pwd]
        cd $directory
        set status [catch {exec ngspice -b read.sp > read.log 2>@1} message]
        cd $here
        if {$status} {
            error "read.sp failed: $message"
        }

        # Sample the middle of each bit
        set channel [open [file join $directory updn.txt]]
        set rows [split [string trim [read $channel]] \n]
        close $channel
        set mismatches 0
        set checked 0
        set ones 0
        set index 0
        for {set bit 0} {$bit < 100} {incr bit} {
            set middle [expr {100e-9 + ($bit + 0.5) * $period}]
            while {[lindex $rows $index 0] < $middle} {
                incr index
            }
            lassign [lindex $rows $index] time up down
            set level [expr {($up > 1.65 ? 1 : 0) - ($down > 1.65 ? 1 : 0)}]
            if {$level != [lindex $values $bit]} {
                incr mismatches
            }
            if {$level != 0} {
                incr ones
            }
            incr checked
        }
        list $checked $mismatches [expr {$ones > 3}]
    } -result {100 0 1}

    puts "ntf: the package inside Magic and xschem"

    foreach program {magic xschem} {
        test ntf-7.$program "package require lull works inside $program" -body {
            set directory [fresh]
            set script {
                lappend auto_path @TCL@
                package require lull
                set result [lull::ntf -order 2 -a0 0.5 -a1 0.5 -bits 8192 -cycles 3 -dir @DIR@]
                set channel [open @DIR@/result.txt w]
                puts $channel [list [dict get $result h num] [dict get $result ntf den] \
                        [format %.1f [dict get $result record sqnr_db]]]
                close $channel
                quit
            }
            if {$program eq "xschem"} {
                set script [string map {quit exit} $script]
            }
            runInside $program $script $directory
        } -result {{0.5 -0.25} {1.0 -1.5 0.75} 71.5}
    }

    # Remove the output folders
    for {set index 1} {$index <= $serial} {incr index} {
        file delete -force [file join [temporaryDirectory] ntf-$index]
    }
    file delete -force [file join [temporaryDirectory] fake-python]
    cleanupTests
}
namespace delete ::ntf::test
