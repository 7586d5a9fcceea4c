# Run one lull command from the shell

lappend auto_path [file dirname [file normalize [info script]]]
package require lull

if {[llength $argv] == 0} {
    puts stderr "usage: tclsh tcl/run.tcl COMMAND ?-option value ...?"
    exit 2
}
set command [lindex $argv 0]
if {$command ni [namespace eval ::lull {namespace export}]} {
    puts stderr "run.tcl: lull has no command $command (it has [join [namespace eval ::lull {namespace export}] {, }])"
    exit 2
}
if {[catch {lull::$command {*}[lrange $argv 1 end]} message]} {
    puts stderr $message
    exit 1
}
