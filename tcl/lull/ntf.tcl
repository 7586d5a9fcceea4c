# Loop filter and bitstream of the modulator

package require math::linearalgebra

namespace eval lull::ntf {
    namespace path ::lull
    variable minimumSqnr 66.0
    variable band {20.0 20000.0}
    variable threshold 0.5
    variable overload 100.0
}

# Continuous-time state equations with the bit period as time unit
#
# Each form gives the state matrix and the input vectors of u and y, with the
# state at the quantizer last. In the dissertation form a0 and a1 are the
# plain feedback gains of its equation 2.15 (no leakage, no loop delay).
proc lull::ntf::StateEquations {form a0 a1} {
    switch -- $form {
        architecture {
            return [dict create \
                    A {{0.0 0.0} {1.0 0.0}} \
                    bu [list [expr {$a0 * $a1}] 0.0] \
                    by [list [expr {-$a0 * $a1}] [expr {-($a1 - $a0 * $a1 / 2.0)}]]]
        }
        dissertation {
            return [dict create \
                    A {{0.0 0.0} {1.0 0.0}} \
                    bu {1.0 0.0} \
                    by [list [expr {-$a1}] [expr {-$a0}]]]
        }
    }
    return -code error "unknown form $form"
}

# Discrete form over one bit with u and y held
#
# The exponential of the state matrix bordered by both input columns gives the
# transition matrix and the exact integral of each held input in one step.
proc lull::ntf::Discretize {equations} {
    set A [dict get $equations A]
    set bu [dict get $equations bu]
    set by [dict get $equations by]
    set size [llength $A]

    # Border the state matrix with the inputs
    set bordered {}
    for {set row 0} {$row < $size} {incr row} {
        lappend bordered [concat [lindex $A $row] [lindex $bu $row] [lindex $by $row]]
    }
    set zeros [lrepeat [expr {$size + 2}] 0.0]
    lappend bordered $zeros $zeros

    set phi [Expm $bordered]
    set Ad {}
    set Bu {}
    set By {}
    for {set row 0} {$row < $size} {incr row} {
        set line [lindex $phi $row]
        lappend Ad [lrange $line 0 [expr {$size - 1}]]
        lappend Bu [lindex $line $size]
        lappend By [lindex $line [expr {$size + 1}]]
    }
    return [dict create Ad $Ad Bu $Bu By $By]
}

# Characteristic polynomial and adjugate terms by Faddeev-LeVerrier
#
# Returns the coefficients of det(zI - A) from z^n down, and the matrices
# M0 .. Mn-1 with adj(zI - A) = sum of Mk z^(n-1-k).
proc lull::ntf::Leverrier {matrix} {
    set size [llength $matrix]
    set identity [math::linearalgebra::mkIdentity $size]
    set M $identity
    set coefficients {1.0}
    set terms {}
    for {set k 1} {$k <= $size} {incr k} {
        lappend terms $M
        set product [math::linearalgebra::matmul $matrix $M]
        set trace 0.0
        for {set i 0} {$i < $size} {incr i} {
            set trace [expr {$trace + [lindex $product $i $i]}]
        }
        set c [expr {-$trace / $k}]
        lappend coefficients $c
        set M [math::linearalgebra::add $product \
                [math::linearalgebra::scale $c $identity]]
    }
    return [list $coefficients $terms]
}

# Roots of a quadratic z^2 + b z + c as {re im} pairs
proc lull::ntf::QuadraticRoots {b c} {
    set discriminant [expr {$b * $b - 4.0 * $c}]
    if {$discriminant >= 0.0} {
        set root [expr {sqrt($discriminant)}]
        return [list [list [expr {(-$b + $root) / 2.0}] 0.0] \
                [list [expr {(-$b - $root) / 2.0}] 0.0]]
    }
    set root [expr {sqrt(-$discriminant)}]
    return [list [list [expr {-$b / 2.0}] [expr {$root / 2.0}]] \
            [list [expr {-$b / 2.0}] [expr {-$root / 2.0}]]]
}

# Clean rounding residue from exact coefficients
proc lull::ntf::Tidy {values} {
    set result {}
    foreach value $values {
        set rounded [expr {round($value * 1e12) / 1e12}]
        if {abs($value - $rounded) < 1e-14} {
            set value $rounded
        }
        lappend result [expr {$value == 0.0 ? 0.0 : $value}]
    }
    return $result
}

# Loop filter H(z) and NTF(z) of the discrete form
proc lull::ntf::TransferFunctions {discrete} {
    set Ad [dict get $discrete Ad]
    set By [dict get $discrete By]
    set size [llength $Ad]
    lassign [Leverrier $Ad] denominator terms

    # Numerator of H(z) = -C adj(zI - Ad) By, with C picking the last state
    set numerator {}
    foreach M $terms {
        set value 0.0
        foreach element [lindex $M end] weight $By {
            set value [expr {$value - $element * $weight}]
        }
        lappend numerator $value
    }

    # NTF(z) = den / (den + num)
    set ntfDenominator [list [lindex $denominator 0]]
    foreach d [lrange $denominator 1 end] n $numerator {
        lappend ntfDenominator [expr {$d + $n}]
    }
    return [dict create \
            h [dict create num [Tidy $numerator] den [Tidy $denominator]] \
            ntf [dict create num [Tidy $denominator] den [Tidy $ntfDenominator]]]
}

# Largest pole radius of the NTF
proc lull::ntf::PoleRadius {ntfDenominator} {
    if {[llength $ntfDenominator] != 3} {
        return -code error "pole radius is written for second order only"
    }
    lassign $ntfDenominator lead b c
    set radius 0.0
    foreach root [QuadraticRoots [expr {$b / $lead}] [expr {$c / $lead}]] {
        lassign $root re im
        set radius [expr {max($radius, hypot($re, $im))}]
    }
    return $radius
}

# Impulse response of a rational H(z) by long division
proc lull::ntf::ImpulseResponse {numerator denominator count} {
    set order [expr {[llength $denominator] - 1}]
    set padded [concat [lrepeat [expr {$order - [llength $numerator] + 1}] 0.0] $numerator]
    set response {}
    for {set k 0} {$k < $count} {incr k} {
        set value [expr {$k <= $order ? [lindex $padded $k] : 0.0}]
        for {set j 1} {$j <= min($k, $order)} {incr j} {
            set value [expr {$value - [lindex $denominator $j] * [lindex $response end-[expr {$j - 1}]]}]
        }
        lappend response [expr {$value / [lindex $denominator 0]}]
    }
    return $response
}

# Three-level quantizer
proc lull::ntf::Quantize {value} {
    variable threshold
    if {$value > $threshold} {
        return 1
    } elseif {$value < -$threshold} {
        return -1
    }
    return 0
}

# Run the modulator in its discrete form on a held sine input
proc lull::ntf::Modulate {discrete bits cycles amplitude} {
    variable overload
    lassign [dict get $discrete Ad] row0 row1
    lassign $row0 a00 a01
    lassign $row1 a10 a11
    lassign [dict get $discrete Bu] u0 u1
    lassign [dict get $discrete By] y0 y1

    set x0 0.0
    set x1 0.0
    set omega [expr {2.0 * acos(-1.0) * $cycles / $bits}]
    set stream {}
    for {set n 0} {$n < $bits} {incr n} {
        if {abs($x1) > $overload} {
            return -code error "the modulator overloaded at bit $n (quantizer input $x1)"
        }
        set y [Quantize $x1]
        lappend stream $y
        set u [expr {$amplitude * sin($omega * $n)}]
        set next0 [expr {$a00 * $x0 + $a01 * $x1 + $u0 * $u + $y0 * $y}]
        set x1 [expr {$a10 * $x0 + $a11 * $x1 + $u1 * $u + $y1 * $y}]
        set x0 $next0
    }
    return $stream
}

# In-band SQNR of a written record by coherent FFT
proc lull::ntf::Sqnr {path bits cycles bitRate} {
    variable band
    set script [file join $::lull::home sqnr.py]
    if {[catch {
        exec python3 $script $path --bits $bits --cycles $cycles \
                --fbit $bitRate --band {*}$band 2>@1
    } output]} {
        regsub {\s*child process exited abnormally$} $output {} output
        return -code error "the SQNR of $path could not be computed: $output"
    }
    if {![regexp {^sqnr_db (\S+)$} [string trim $output] -> value]
            || ![string is double -strict $value]} {
        return -code error "the SQNR script printed an unreadable line: $output"
    }
    return $value
}

# Verdict on the ideal SQNR
proc lull::ntf::CheckSqnr {value what} {
    variable minimumSqnr
    if {!($value >= $minimumSqnr)} {
        # Spell out NaN, because format and expr refuse it with messages of their own
        set shown NaN
        if {$value == $value} {
            # Add decimals while the figure rounds up to the limit (65.999 reads 66.00)
            set shown "[Digits $value $minimumSqnr] dB"
        }
        return -code error [format "the ideal SQNR of %s is %s, below %.0f dB" \
                $what $shown $minimumSqnr]
    }
    return $value
}

# Piecewise-linear UP and DN sources with an edge at the start of each bit
proc lull::ntf::Sources {stream bits fclk tclk0 trise} {
    set period [expr {4.0 / $fclk}]
    set lines [list \
            "* UP and DN of the lull::ntf record of $bits bits (generated by lull::ntf)" \
            "* Each bit starts on the rising CLK edge that opens every fourth converter" \
            "* period, the first at [format %.6g $tclk0] s, with [format %.3g $trise] s edges." \
            "* The PWL sources swing 0 to 1 V and are scaled between VL and VH." \
            ".subckt lull_updn UP DN VH VL"]

    foreach name {up dn} level {1 -1} {
        set previous 0
        set points {}
        set n 0
        foreach bit $stream {
            set value [expr {$bit == $level ? 1 : 0}]
            if {$value != $previous} {
                set start [expr {($tclk0 + $n * $period) * 1e9}]

                # Hold the low level up to a first edge after zero
                if {[llength $points] == 0 && $start > 0.0} {
                    lappend points "0 0"
                }
                lappend points [format "%.6fn %d" $start $previous] \
                        [format "%.6fn %d" [expr {$start + $trise * 1e9}] $value]
                set previous $value
            }
            incr n
        }
        if {[llength $points] == 0} {
            lappend points "0 0"
        }
        lappend lines "V${name}bit ${name}bit 0 PWL("
        for {set i 0} {$i < [llength $points]} {incr i 4} {
            lappend lines "+ [join [lrange $points $i [expr {$i + 3}]] {  }]"
        }
        lappend lines "+ )"
    }
    lappend lines \
            "Bup UP 0 V = v(VL) + (v(VH) - v(VL)) * v(upbit)" \
            "Bdn DN 0 V = v(VL) + (v(VH) - v(VL)) * v(dnbit)" \
            ".ends lull_updn"
    return "[join $lines \n]\n"
}

# Check the options that the table cannot
proc lull::ntf::Validate {options} {
    dict with options {}
    if {$order != 2} {
        return -code error "lull::ntf: order $order is not supported, only 2 (the state equations are second order)"
    }
    foreach name {a0 a1} {
        if {!([set $name] > 0.0)} {
            return -code error "lull::ntf: -$name must be positive, got [set $name]"
        }
    }
    if {$bits < 256 || $bits > 4194304} {
        return -code error "lull::ntf: -bits must lie between 256 and 4194304, got $bits"
    }
    if {$cycles < 1} {
        return -code error "lull::ntf: -cycles must be positive, got $cycles"
    }
    set a $bits
    set b $cycles
    while {$b != 0} {
        lassign [list $b [expr {$a % $b}]] a b
    }
    if {$a != 1} {
        return -code error "lull::ntf: $cycles cycles in $bits bits repeat within the record, choose cycles prime to the record length"
    }
    if {!($amplitude > 0.0 && $amplitude < 1.0)} {
        return -code error "lull::ntf: -amplitude must lie between 0 and 1 (full scale), got $amplitude"
    }
    if {!($fclk > 0.0)} {
        return -code error "lull::ntf: -fclk must be positive, got $fclk"
    }
    variable band
    set tone [expr {$cycles * $fclk / 4.0 / $bits}]
    if {$tone < [lindex $band 0] || $tone > [lindex $band 1]} {
        return -code error [format "lull::ntf: the tone at %.1f Hz lies outside the band of %g Hz to %g Hz" \
                $tone {*}$band]
    }
    # ngspice warns on a PWL step with equal times and misreads it, so a zero edge is refused
    if {!($trise > 0.0) || $trise >= 2.0 / $fclk} {
        return -code error "lull::ntf: -trise must be positive and shorter than half a bit, got $trise"
    }
    if {$sources && !$record} {
        return -code error "lull::ntf: -sources 1 needs -record 1"
    }
    if {$tclk0 < 0.0} {
        return -code error "lull::ntf: -tclk0 must not be negative, got $tclk0"
    }
}

proc lull::ntf {args} {
    set options [Options lull::ntf $args {
        -order     {integer required}
        -a0        {number required}
        -a1        {number required}
        -form      {{architecture dissertation} architecture}
        -bits      {integer 65536}
        -cycles    {integer 23}
        -amplitude {number 0.5}
        -fclk      {number 11.2896meg}
        -tclk0     {number 0}
        -trise     {number 0.2n}
        -record    {boolean 1}
        -sources   {boolean 0}
        -dir       {text build/lull}
    }]
    ntf::Validate $options
    dict with options {}

    # Map the loop to discrete time
    set equations [ntf::StateEquations $form $a0 $a1]
    if {[catch {ntf::Discretize $equations} discrete]} {
        return -code error "lull::ntf: $discrete"
    }
    set functions [ntf::TransferFunctions $discrete]
    set radius [ntf::PoleRadius [dict get $functions ntf den]]
    if {!($radius < 1.0)} {
        return -code error [format "lull::ntf: the loop is unstable with a0 = %g and a1 = %g (NTF pole radius %.4f)" \
                $a0 $a1 $radius]
    }

    # Print the loop, then run the modulator
    set result [dict create order $order a0 $a0 a1 $a1 form $form \
            h [dict get $functions h] ntf [dict get $functions ntf] \
            pole_radius $radius record {} sources {}]
    ntf::PrintLoop $result
    if {$record} {
        dict set result record [ntf::Record $discrete $options]
        ntf::PrintRecord [dict get $result record]
    }

    # Write the sources and the result
    if {$record && $sources} {
        set sourcesPath [file join $dir updn_$bits.spice]
        WriteFile $sourcesPath [ntf::Sources [dict get $result record stream] \
                $bits $fclk $tclk0 $trise]
        dict set result sources $sourcesPath
        puts "  UP and DN sources  $sourcesPath"
    }
    dict unset result record stream
    WriteFile [file join $dir ntf.json] [ntf::Json $result]
    return $result
}

# Run the modulator, write its record and check its SQNR
#
# The record is written under a hidden name first and renamed only when its
# SQNR passes, so that a failing record never reaches the benches.
proc lull::ntf::Record {discrete options} {
    dict with options {}
    if {[catch {Modulate $discrete $bits $cycles $amplitude} stream]} {
        return -code error "lull::ntf: $stream"
    }
    set bitRate [expr {$fclk / 4.0}]
    set tone [expr {$cycles * $bitRate / $bits}]
    set dbfs [expr {20.0 * log10($amplitude)}]
    set path [file join $dir bits_$bits.txt]
    set check [file join $dir .bits_$bits.check]
    set header [format "# three-level bitstream, generated by lull::ntf\n# order %d, a0 %g, a1 %g, %s form\n# %d bits, %d cycles, amplitude %g (%.2f dBFS), bit rate %.6g Hz, tone %.4f Hz\n" \
            $order $a0 $a1 $form $bits $cycles $amplitude $dbfs $bitRate $tone]
    WriteFile $check "$header[join $stream \n]\n"
    if {[catch {
        set sqnr [Sqnr $check $bits $cycles $bitRate]
        CheckSqnr $sqnr "$cycles cycles in $bits bits"
    } message]} {
        file delete -force $check
        return -code error "lull::ntf: $message"
    }
    file rename -force $check $path
    return [dict create file $path bits $bits cycles $cycles \
            amplitude $amplitude bit_rate_hz $bitRate tone_hz $tone \
            sqnr_db $sqnr stream $stream]
}

# Polynomial in z as text
proc lull::ntf::Polynomial {coefficients} {
    set degree [expr {[llength $coefficients] - 1}]
    set terms {}
    foreach c $coefficients {
        set power [expr {$degree - [llength $terms]}]
        set z [expr {$power == 0 ? "" : ($power == 1 ? " z" : " z^$power")}]
        lappend terms [format "%+.6g%s" $c $z]
    }
    return [join $terms " "]
}

proc lull::ntf::PrintLoop {result} {
    dict with result {}
    puts [format "lull::ntf  order %d, a0 %g, a1 %g, %s form" $order $a0 $a1 $form]
    puts [format "  H(z)    num  %-28s den  %s" \
            [Polynomial [dict get $h num]] [Polynomial [dict get $h den]]]
    puts [format "  NTF(z)  num  %-28s den  %s" \
            [Polynomial [dict get $ntf num]] [Polynomial [dict get $ntf den]]]
    puts [format "  NTF pole radius %.4f" $pole_radius]
}

proc lull::ntf::PrintRecord {record} {
    dict with record {}
    puts [format "  record  %s, %d bits, %d cycles at %.1f Hz, amplitude %g, bit rate %.6g Hz" \
            $file $bits $cycles $tone_hz $amplitude $bit_rate_hz]
    puts [format "  ideal SQNR 20 Hz to 20 kHz  %.2f dB (at least %.0f dB)" \
            $sqnr_db $::lull::ntf::minimumSqnr]
}

proc lull::ntf::Json {result} {
    dict with result {}
    set functions {}
    foreach name {h ntf} {
        set value [set $name]
        lappend functions $name [json::write object \
                num [JsonNumbers [dict get $value num]] \
                den [JsonNumbers [dict get $value den]]]
    }
    set recordJson null
    if {[dict size $record] > 0} {
        set recordFields {}
        dict for {key value} $record {
            lappend recordFields $key [expr {$key eq "file" ? [json::write string $value] : [format %.15g $value]}]
        }
        set recordJson [json::write object {*}$recordFields]
    }
    return "[json::write object \
            command [json::write string lull::ntf] \
            order $order a0 [format %.15g $a0] a1 [format %.15g $a1] \
            form [json::write string $form] \
            {*}$functions \
            pole_radius [format %.15g $pole_radius] \
            record $recordJson \
            sources [expr {$sources eq "" ? "null" : [json::write string $sources]}]]\n"
}
