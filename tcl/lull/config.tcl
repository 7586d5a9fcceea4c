# Sign-off configuration reader

namespace eval lull::config {}

# Tables of a sign-off configuration and the files it includes
#
# Only the subset of TOML that the sign-off files use is read: tables and
# arrays of tables, one key = value per line, strings, numbers, booleans,
# one-line arrays and one-line inline tables. Any other line stops the
# reader, so that a row it cannot see is never taken as absent. An include
# is taken relative to the folder above the file's own, which is the
# project's root for signoff/NAME.toml. Returns a list of {table name, dict
# of keys} in file order, included files first.
proc lull::config::Read {path {root {}}} {
    if {$root eq ""} {
        set root [file dirname [file dirname [file normalize $path]]]
    }
    if {![file isfile $path]} {
        return -code error "the sign-off configuration $path does not exist"
    }
    set lines [split [::lull::ReadFile $path] \n]

    set tables {}
    set current {}
    set keys [dict create]
    set included {}
    set number 0
    foreach line $lines {
        incr number
        set text [string trim [StripComment $line]]
        if {$text eq ""} {
            continue
        }

        # Table headers close the table before them
        if {[regexp {^\[\[\s*([A-Za-z0-9_.-]+)\s*\]\]$} $text -> name]
                || [regexp {^\[\s*([A-Za-z0-9_.-]+)\s*\]$} $text -> name]} {
            if {$current ne ""} {
                lappend tables [list $current $keys]
            }
            set current $name
            set keys [dict create]
            continue
        }
        if {![regexp {^([A-Za-z0-9_-]+)\s*=\s*(.+)$} $text -> key raw]
                || [catch {Value $raw} value]} {
            return -code error "line $number of $path cannot be read: [string trim $line]"
        }
        if {[dict exists $keys $key]} {
            return -code error "line $number of $path sets $key twice"
        }
        if {$current eq "" && $key eq "include"} {
            lappend included $value
            continue
        }
        dict set keys $key $value
    }
    if {$current ne ""} {
        lappend tables [list $current $keys]
    }

    # Read the included files, relative to the project's root
    set before {}
    foreach name $included {
        set other [expr {[file pathtype $name] eq "absolute" ? $name : [file join $root $name]}]
        lappend before {*}[Read $other $root]
    }
    return [concat $before $tables]
}

# Line without its comment, keeping # inside strings
proc lull::config::StripComment {line} {
    set quoted 0
    set length [string length $line]
    for {set k 0} {$k < $length} {incr k} {
        set character [string index $line $k]
        if {$character eq "\\" && $quoted} {
            incr k
        } elseif {$character eq "\""} {
            set quoted [expr {!$quoted}]
        } elseif {$character eq "#" && !$quoted} {
            return [string range $line 0 [expr {$k - 1}]]
        }
    }
    return $line
}

# Value of one key: a string, number, boolean, array or inline table
proc lull::config::Value {raw} {
    set raw [string trim $raw]
    set first [string index $raw 0]
    if {$first eq "\""} {
        if {![regexp {^"((?:[^"\\]|\\.)*)"$} $raw -> text]} {
            error "not a string"
        }
        return [subst -nocommands -novariables $text]
    }
    if {$first eq "\["} {
        if {[string index $raw end] ne "\]"} {
            error "not a one-line array"
        }
        return [lmap item [Split [string range $raw 1 end-1]] {Value $item}]
    }
    if {$first eq "\{"} {
        if {[string index $raw end] ne "\}"} {
            error "not a one-line table"
        }
        set table [dict create]
        foreach item [Split [string range $raw 1 end-1]] {
            if {![regexp {^\s*([A-Za-z0-9_-]+)\s*=\s*(.+)$} $item -> key text]} {
                error "not a key = value pair"
            }
            dict set table $key [Value $text]
        }
        return $table
    }
    if {$raw in {true false}} {
        return [expr {$raw eq "true"}]
    }
    set number [string map {_ {}} $raw]
    if {[string is double -strict $number] && abs($number) < Inf} {
        return $number
    }
    error "not a value"
}

# Items of an array or inline table, split at commas outside brackets and strings
proc lull::config::Split {text} {
    set items {}
    set depth 0
    set quoted 0
    set start 0
    set length [string length $text]
    for {set k 0} {$k < $length} {incr k} {
        set character [string index $text $k]
        if {$quoted} {
            if {$character eq "\\"} {
                incr k
            } elseif {$character eq "\""} {
                set quoted 0
            }
            continue
        }
        switch -- $character {
            "\"" {set quoted 1}
            "\[" - "\{" {incr depth}
            "\]" - "\}" {incr depth -1}
            "," {
                if {$depth == 0} {
                    lappend items [string range $text $start [expr {$k - 1}]]
                    set start [expr {$k + 1}]
                }
            }
        }
    }
    if {$quoted || $depth != 0} {
        error "unbalanced"
    }
    set last [string range $text $start end]
    if {[string trim $last] ne ""} {
        lappend items $last
    }
    return [lmap item $items {
        if {[string trim $item] eq ""} {
            error "empty item"
        }
        string trim $item
    }]
}

# The one [[spec]] row of a name, or an error
proc lull::config::Row {tables name path} {
    set found {}
    foreach table $tables {
        lassign $table kind keys
        if {$kind eq "spec" && [dict exists $keys name] && [dict get $keys name] eq $name} {
            lappend found $keys
        }
    }
    if {[llength $found] == 0} {
        return -code error "$path and its includes hold no spec row $name"
    }
    if {[llength $found] > 1} {
        return -code error "$path and its includes hold the spec row $name twice"
    }
    return [lindex $found 0]
}
