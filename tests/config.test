# Sign-off configuration reader tests

package require tcltest 2.5

namespace eval ::config::test {
    namespace import ::tcltest::*

    variable root [file dirname [file dirname [file normalize [info script]]]]
    lappend ::auto_path [file join $root tcl]
    package require lull

    # Write a configuration into its own folder and read it
    variable serial 0
    proc readText {text} {
        variable serial
        incr serial
        set directory [file join [temporaryDirectory] config-$serial signoff]
        file delete -force [file dirname $directory]
        file mkdir $directory
        set path [file join $directory lull.toml]
        set channel [open $path w]
        puts -nonewline $channel $text
        close $channel
        return [lull::config::Read $path]
    }

    puts "config.test: values the sign-off files use"

    test config-1.1 {strings, numbers, booleans, arrays and inline tables} -body {
        readText {name = "lull"
[[spec]]
name = "mid_level"   # the locked row
about = "a # in a string stays"
max = 5.0
samples = 8
stretch = true
corners = ["tt_3v3_27c", "ss_3v0_125c",]
at = {iload = ["350u", "-350u"], temp = 27}
}
    } -result {{spec {name mid_level about {a # in a string stays} max 5.0 samples 8 stretch 1 corners {tt_3v3_27c ss_3v0_125c} at {iload {350u -350u} temp 27}}}}

    test config-1.2 {an included file comes first, relative to the project's root} -body {
        set first [readText {[[spec]]
name = "included"
}]
        variable serial
        set path [file join [temporaryDirectory] config-$serial signoff lull.toml]
        file rename $path [file join [file dirname $path] limits.toml]
        set channel [open $path w]
        puts $channel {include = "signoff/limits.toml"
[[spec]]
name = "own"}
        close $channel
        lmap table [lull::config::Read $path] {dict get [lindex $table 1] name}
    } -result {included own}

    test config-1.4 {a missing include fails} -body {
        readText {include = "signoff/absent.toml"
}
    } -returnCodes error -match glob -result {the sign-off configuration *signoff/absent.toml does not exist}

    test config-1.3 {a row named once is found, and a row named nowhere or twice fails} -body {
        set tables [readText {[[spec]]
name = "a"
[[spec]]
name = "b"
[[spec]]
name = "b"
}]
        list [lull::config::Row $tables a here] [catch {lull::config::Row $tables c here} one] $one \
                [catch {lull::config::Row $tables b here} two] $two
    } -result {{name a} 1 {here and its includes hold no spec row c} 1 {here and its includes hold the spec row b twice}}

    puts "config.test: lines that must stop the reader"

    foreach {name text pattern} {
        twice      "\[\[spec\]\]\nmax = 1\nmax = 2\n"          {line 3 of * sets max twice}
        bare       "\[\[spec\]\]\nmax = 3.5 ns\n"              {line 2 of * cannot be read: max = 3.5 ns}
        open-array "\[\[spec\]\]\ncorners = \[\"tt\",\n\"ss\"\]\n" {line 2 of * cannot be read: corners = \["tt",}
        open-string "\[\[spec\]\]\nname = \"float_time\n"      {line 2 of * cannot be read: name = "float_time}
        no-value   "\[\[spec\]\]\nname =\n"                    {line 2 of * cannot be read: name =}
        header     "\[\[spec\]\n"                              {line 1 of * cannot be read: \[\[spec\]}
        empty-item "\[\[spec\]\]\ncorners = \[\"tt\", , \"ss\"\]\n" {line 2 of * cannot be read: *}
        nan        "\[\[spec\]\]\nmax = nan\n"                 {line 2 of * cannot be read: max = nan}
    } {
        test config-2.$name "a line with $name fails and names its number" -body {
            readText $text
        } -returnCodes error -match glob -result $pattern
    }

    # Remove the folders
    for {set index 1} {$index <= $serial} {incr index} {
        file delete -force [file join [temporaryDirectory] config-$index]
    }
    cleanupTests
}
namespace delete ::config::test
