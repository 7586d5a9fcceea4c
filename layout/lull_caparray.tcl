# Capacitor array test cell

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root layout lib route.tcl]
source [file join $root layout lib caparray.tcl]
source [file join $root layout lib guard.tcl]

set cell lull_caparray
set pattern {D H L A B A B A B A B B A B A B A B A L H D}

# Build in build/mag, so that the generated unit cells are saved beside it
file mkdir [file join $root build mag] [file join $root build gds]
cd [file join $root build mag]
file delete $cell.mag
load $cell -force
edit

# Array and its report
set plan [lay::caparray -unit 25 -rows 8 -pattern $pattern -origin {0 0}]
lay::caparray_report $plan

# Guard ring, tied to the left dummy column
set ring [lay::guard_ring [dict get $plan bbox] -space 2.0 -width 1.0]
lassign [dict get $ring outer] rx1
lassign [dict get $ring inner] ix1
lassign [dict get $plan vss_tie] tx1 ty1 tx2 ty2
lay::rect m3 [list $rx1 $ty1 $tx2 $ty2]
lay::via_fill m1 m3 [list [expr {$rx1 + 0.1}] $ty1 [expr {$ix1 - 0.1}] $ty2]

# Outputs
select top cell
writeall force $cell {*}[dict get $plan cells]
gds write [file join $root build gds $cell.gds]
puts "wrote build/gds/$cell.gds and build/mag/$cell.mag"
quit -noprompt
