# lull package index

package ifneeded lull 0.1 [list source [file join $dir lull.tcl]]
