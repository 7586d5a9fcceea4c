# lull package

package require Tcl 8.6
package require json::write
package require math::linearalgebra

namespace eval lull {
    variable home [file dirname [file normalize [info script]]]
    namespace export ntf sc compare
}

# Read a number with an optional SPICE scale suffix
proc lull::Number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    set value [string tolower [string trim $text]]
    set number {}
    if {[string is double -strict $value]} {
        set number [expr {double($value)}]
    } else {
        foreach {suffix scale} $scales {
            set mantissa [string range $value 0 end-[string length $suffix]]
            if {[string match *$suffix $value] && [string is double -strict $mantissa]} {
                set number [expr {$mantissa * $scale}]
                break
            }
        }
    }

    # Refuse Inf and NaN, which parse as doubles
    if {$number eq "" || !(abs($number) < Inf)} {
        return -code error "not a number: '$text'"
    }
    return $number
}

# Parse -name value pairs against a table of kinds and defaults
#
# Each entry of the table is an option name, its kind (number, integer,
# boolean, text or a list of allowed words) and its default, where the
# default "required" makes the option compulsory.
proc lull::Options {command arguments table} {
    if {[llength $arguments] % 2 != 0} {
        return -code error "$command: option [lindex $arguments end] has no value"
    }
    set given [dict create]
    foreach {name value} $arguments {
        if {![dict exists $table $name]} {
            return -code error "$command: unknown option $name (expected one of [join [dict keys $table] {, }])"
        }
        dict set given $name $value
    }

    set options [dict create]
    dict for {name entry} $table {
        lassign $entry kind default
        if {![dict exists $given $name]} {
            if {$default eq "required"} {
                return -code error "$command: missing option $name"
            }
            set value $default
        } else {
            set value [dict get $given $name]
        }
        switch -- $kind {
            number {
                if {[catch {Number $value} number]} {
                    return -code error "$command: $name must be a number, got '$value'"
                }
                set value $number
            }
            integer {
                if {![string is entier -strict $value]} {
                    return -code error "$command: $name must be an integer, got '$value'"
                }
            }
            boolean {
                if {![string is boolean -strict $value]} {
                    return -code error "$command: $name must be a boolean, got '$value'"
                }
                set value [expr {$value ? 1 : 0}]
            }
            text {}
            default {
                if {$value ni $kind} {
                    return -code error "$command: $name must be one of [join $kind {, }], got '$value'"
                }
            }
        }
        dict set options [string range $name 1 end] $value
    }
    return $options
}

# Text of a whole file
proc lull::ReadFile {path} {
    set channel [open $path]
    try {
        return [read $channel]
    } finally {
        close $channel
    }
}

# Write a file whole or not at all
#
# A folder at the path is refused, because file rename would move the new
# file into it and report success.
proc lull::WriteFile {path text} {
    if {[file isdirectory $path]} {
        return -code error "cannot write $path, which is a folder"
    }
    file mkdir [file dirname $path]
    set partial $path.partial

    # Write the partial file, whose close can fail on a full disk
    set channel [open $partial w]
    if {[catch {puts -nonewline $channel $text; close $channel} message]} {
        catch {close $channel}
        file delete -force $partial
        return -code error "cannot write $path: $message"
    }

    # Move the whole file into place
    if {[catch {file rename -force $partial $path} message]} {
        file delete -force $partial
        return -code error "cannot write $path: $message"
    }
    return $path
}

# Figure with the fewest decimals, at least two, that show its side of a limit
proc lull::Digits {value limit} {
    for {set places 2} {$places < 15} {incr places} {
        set text [format %.*f $places $value]
        if {($text > $limit) == ($value > $limit) && ($text < $limit) == ($value < $limit)} {
            return $text
        }
    }
    return [format %.17g $value]
}

# Format a list of numbers as a JSON array
proc lull::JsonNumbers {values} {
    set items {}
    foreach value $values {
        lappend items [format %.15g $value]
    }
    return [json::write array {*}$items]
}

# Matrix exponential by scaling and squaring of a Taylor series
proc lull::Expm {matrix} {
    set size [llength $matrix]
    set norm 0.0
    foreach row $matrix {
        set sum 0.0
        foreach value $row {
            set sum [expr {$sum + abs($value)}]
        }
        set norm [expr {max($norm, $sum)}]
    }

    # Stop on an overflowed matrix, whose halving would never end
    if {!($norm < 1e300)} {
        return -code error "the state matrix is not finite (norm $norm)"
    }
    set squarings 0
    while {$norm > 0.5} {
        set norm [expr {$norm / 2.0}]
        incr squarings
    }
    set scaled [math::linearalgebra::scale [expr {1.0 / (1 << $squarings)}] $matrix]

    # Sum thirty terms, exact to rounding for a norm of at most 0.5
    set result [math::linearalgebra::mkIdentity $size]
    set term $result
    for {set k 1} {$k <= 30} {incr k} {
        set term [math::linearalgebra::scale [expr {1.0 / $k}] \
                [math::linearalgebra::matmul $term $scaled]]
        set result [math::linearalgebra::add $result $term]
    }

    for {set k 0} {$k < $squarings} {incr k} {
        set result [math::linearalgebra::matmul $result $result]
    }
    return $result
}

source [file join $lull::home config.tcl]
source [file join $lull::home ntf.tcl]
source [file join $lull::home sc.tcl]
source [file join $lull::home compare.tcl]

package provide lull 0.1
