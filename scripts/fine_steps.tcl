# Constraint tables at a 1 ps step

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require icdot

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh scripts/fine_steps.tcl CORNER (searches icdot_dfxtp_1's setup and hold tables with a 1 ps maximum step and compares them with build/lib/CORNER/icdot_dfxtp_1.lib)"
    exit 2
}
set corner [lindex $argv 0]
icdot::char::check_corner fine_steps.tcl $corner
set cell icdot_dfxtp_1
set netlist [file join $::icdot::home build extracted $cell.spice]
set library [file join $::icdot::home build lib $corner $cell.lib]
foreach path [list $netlist $library] {
    if {![file exists $path]} {
        puts stderr "fine_steps.tcl: no $path (make char)"
        exit 1
    }
}

# Every transient with a 1 ps maximum step, in place of the tolerance alone
proc icdot::spice::tran {session ramp end} {
    send $session [format "tran 1e-13 %.6g 0 1e-12" $end]
}

# the characterised tables, by timing type and edge, in ps
proc characterised {path} {
    set pins [icdot::liberty::pins [icdot::read_file $path]]
    set result {}
    foreach type {setup_rising hold_rising} {
        foreach edge {rise fall} {
            set table [icdot::liberty::constraint_table fine_steps.tcl $path $pins D $type ${edge}_constraint]
            dict set result $type $edge [lmap row [dict get $table rows] {
                lmap value $row {expr {round($value * 1000)}}
            }]
        }
    }
    return $result
}

set recipe [dict get $icdot::char::recipes $cell]
set dir [file join $::icdot::home build study fine_steps_$corner]
file delete -force $dir
file mkdir $dir
set bench [file join $dir timing.spice]
icdot::write_file $bench [icdot::timing::bench $cell [icdot::subckt_ports $netlist $cell] $recipe]
set session [icdot::spice::start [file join $dir session] [icdot::spice::deck "$cell $corner at 1 ps" $corner [list $netlist $bench]]]
puts "$corner: searching the constraint tables with a 1 ps maximum step"
try {
    set found [icdot::char::constraints $session [dict get [icdot::spice::corner $corner] vdd] $recipe]
    set transients [icdot::spice::transients $session]
} finally {
    icdot::spice::stop $session
}

# both tables side by side
set committed [characterised $library]
set worst 0
set lines [list "$cell $corner, $transients transients with a 1 ps maximum step, against $library (ps)"]
foreach constraint $found {
    set type [dict get $constraint type]
    if {![dict exists $committed $type]} {
        lappend lines "$type: not compared, this script compares setup and hold only"
        continue
    }
    dict for {table rows} [dict get $constraint tables] {
        set edge [lindex [split $table _] 0]
        set library_rows [dict get $committed $type $edge]
        lappend lines "$type $edge, 1 ps step / characterised:"
        foreach row $rows other $library_rows {
            set cells {}
            foreach value $row reference $other {
                set value [expr {round($value * 1000)}]
                set worst [expr {max($worst, abs($value - $reference))}]
                lappend cells "$value/$reference"
            }
            lappend lines "  [join $cells {  }]"
        }
    }
}
lappend lines "largest difference $worst ps"
set output [file join $::icdot::home build study fine_steps_$corner.txt]
icdot::write_file $output [join $lines \n]\n
puts [join $lines \n]
puts "$corner: wrote $output"
