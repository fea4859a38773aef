# Clock inverter crossing study at one corner

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require icdot

if {[llength $argv] != 3} {
    puts stderr "usage: clock_crossing.tcl CORNER NETLIST OUTPUT"
    exit 2
}
lassign $argv corner netlist output
set ratios {1 1.5 2 2.5 3 3.5 4 4.5 5 6 8}
set dir [file join $::icdot::home build study crossing $corner]
puts "$corner: clock inverter ratios [join $ratios {, }]"
set rows [icdot::crossing::sweep $corner $netlist $ratios 0.1e-9 $dir]
icdot::write_file $output [join $rows \n]\n
puts "$corner: wrote $output"
