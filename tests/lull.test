# lull shared procedure tests

package require tcltest 2.5

namespace eval ::shared::test {
    namespace import ::tcltest::*

    variable root [file dirname [file dirname [file normalize [info script]]]]
    lappend ::auto_path [file join $root tcl]
    package require lull

    # Give each test its own output folder
    variable serial 0
    proc fresh {} {
        variable serial
        incr serial
        set directory [file join [temporaryDirectory] lull-$serial]
        file delete -force $directory
        file mkdir $directory
        return $directory
    }

    # Names in a folder, hidden ones and dangling links included
    proc leftovers {directory} {
        set names [glob -nocomplain -tails -directory $directory * .*]
        return [lsort [lsearch -all -inline -not -regexp $names {^\.\.?$}]]
    }

    proc readText {path} {
        set channel [open $path]
        set text [read $channel]
        close $channel
        return $text
    }

    proc writeText {path text} {
        set channel [open $path w]
        puts -nonewline $channel $text
        close $channel
    }

    puts "lull: WriteFile on a new path, an existing file and a folder"

    test lull-1.new {a new file is written whole, its folder made, and no partial file is left} -body {
        set directory [fresh]
        set path [file join $directory out result.json]
        set returned [lull::WriteFile $path "{\"status\": \"pass\"}\n"]
        list [expr {$returned eq $path}] [readText $path] [leftovers [file join $directory out]]
    } -result [list 1 "{\"status\": \"pass\"}\n" result.json]

    test lull-1.replace {an existing file is replaced} -body {
        set directory [fresh]
        set path [file join $directory result.json]
        writeText $path "old text that is longer than the new one\n"
        lull::WriteFile $path "new\n"
        list [readText $path] [leftovers $directory]
    } -result [list "new\n" result.json]

    test lull-1.folder {a folder at the path fails, names it and is left empty} -body {
        set directory [fresh]
        set path [file join $directory sc.json]
        file mkdir $path
        set status [catch {lull::WriteFile $path "{}\n"} message]
        list $status [expr {$message eq "cannot write $path, which is a folder"}] $message \
                [file isdirectory $path] [leftovers $path] [leftovers $directory]
    } -match glob -result {1 1 * 1 {} sc.json}

    puts "lull: WriteFile on a full device"

    # Point the partial file at /dev/full, so that the write or the close
    # fails with ENOSPC, once with a short text that stays in the buffer until
    # the close and once with a text larger than the buffer
    foreach {name size} {short 3 long 1000000} {
        test lull-2.full-$name "a failed write of $size bytes raises and leaves neither file" -body {
            set directory [fresh]
            set path [file join $directory sc.json]
            file link -symbolic $path.partial /dev/full
            set status [catch {lull::WriteFile $path [string repeat x $size]} message]
            list $status [string match "cannot write $path: *no space left on device" $message] \
                    $message [leftovers $directory]
        } -match glob -result {1 1 * {}}
    }

    test lull-2.full-kept {a failed write leaves the earlier file as it was} -body {
        set directory [fresh]
        set path [file join $directory sc.json]
        writeText $path "earlier\n"
        file link -symbolic $path.partial /dev/full
        set status [catch {lull::WriteFile $path "later\n"} message]
        list $status [string match "*no space left on device" $message] [readText $path] \
                [leftovers $directory]
    } -result [list 1 1 "earlier\n" sc.json]

    puts "lull: a command that writes onto a folder"

    test lull-3.sc-folder {lull::sc fails on a folder sc.json, names it and leaves it empty} -body {
        set directory [fresh]
        set path [file join $directory sc.json]
        file mkdir $path
        set status [catch {
            lull::sc -topology 2to1 -vdd 3.3 -iload 350u -fsw 11.2896meg -ripple 0.05 \
                    -cap cap_mim_m3_1 -dir $directory
        } message]
        list $status [expr {$message eq "cannot write $path, which is a folder"}] $message \
                [leftovers $path] [leftovers $directory]
    } -match glob -result {1 1 * {} sc.json}

    puts "lull: a figure printed on its side of a limit"

    test lull-4.fallback {a figure whose side no fixed number of decimals shows keeps all its significant digits} -body {
        set above [expr {1e-20 * (1.0 + 4e-16)}]
        set below [expr {1e-20 * (1.0 - 4e-16)}]
        list [expr {[lull::Digits $above 1e-20] > 1e-20}] [expr {[lull::Digits $below 1e-20] < 1e-20}] \
                [lull::Digits 65.999 66]
    } -result {1 1 65.999}

    # Remove the output folders
    for {set index 1} {$index <= $serial} {incr index} {
        file delete -force [file join [temporaryDirectory] lull-$index]
    }
    cleanupTests
}
namespace delete ::shared::test
