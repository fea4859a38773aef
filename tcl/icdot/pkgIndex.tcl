# icdot package index

package ifneeded icdot 0.1 [list source [file join $dir icdot.tcl]]
