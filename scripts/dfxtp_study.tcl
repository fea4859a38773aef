# icdot_dfxtp_1 timing study at one corner

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require icdot

lassign $argv corner netlist output
if {[llength $argv] != 3} {
    puts stderr "usage: dfxtp_study.tcl CORNER NETLIST OUTPUT"
    exit 2
}
set vdd [dict get [icdot::spice::corner $corner] vdd]
set load 5e-15
# one run folder per output, so that runs on two netlists never share one
set dir [file join $::icdot::home build study run [file rootname [file tail $output]]]
set bench [file join $dir timing.spice]
set recipe [dict get $icdot::char::recipes icdot_dfxtp_1]
set storage [dict get $recipe storage]
icdot::write_file $bench [icdot::timing::bench icdot_dfxtp_1 [icdot::subckt_ports $netlist icdot_dfxtp_1] $recipe]
set figures {}
set started [clock milliseconds]

set session [icdot::spice::start $dir [icdot::spice::deck "dfxtp study $corner" $corner [list $netlist $bench]]]
try {
    puts "$corner: clock-to-Q and constraints at 0.1 ns"
    set times [icdot::timing::schedule 0.1e-9 0.1e-9]
    foreach value {1 0} edge {rise fall} {
        lappend figures tcq_$edge [icdot::timing::clock_to_q $session $vdd $times $value $load]
    }
    foreach kind {setup hold} {
        foreach edge {rise fall} {
            set result [icdot::timing::constraint $session $vdd $times $kind $edge $load {} {} $storage]
            lappend figures ${kind}_$edge [dict get $result value] ${kind}_${edge}_transients [dict get $result transients]
            puts [format "%s: %s of D %s %.0f ps in %d transients" $corner $kind $edge \
                [expr {[dict get $result value] * 1e12}] [dict get $result transients]]
        }
    }

    puts "$corner: hold at a 1.5 ns CLK slew"
    set times [icdot::timing::schedule 1.5e-9 0.1e-9]
    foreach edge {rise fall} {
        set result [icdot::timing::constraint $session $vdd $times hold $edge $load {} {} $storage]
        lappend figures hold_slow_clock_$edge [dict get $result value]
        puts [format "%s: hold of D %s at 1.5 ns CLK slew %.0f ps" $corner $edge [expr {[dict get $result value] * 1e12}]]
    }

    puts "$corner: Q through a falling CLK edge, D opposite to Q"
    foreach slew {0.01 0.023 0.0531 0.1224 0.2823 0.6513 1.5} {
        set times [icdot::timing::schedule [expr {$slew * 1e-9}] 0.1e-9]
        foreach value {1 0} {
            set worst [icdot::timing::falling $session $vdd $times $value $load]
            lappend figures falling_q${value}_$slew $worst
        }
    }
    lappend figures transients [icdot::spice::transients $session]
} finally {
    icdot::spice::stop $session
}
lappend figures seconds [expr {([clock milliseconds] - $started) / 1000.0}]

set lines {}
foreach {name value} $figures {
    lappend lines "$name = $value"
}
icdot::write_file $output [join $lines \n]\n
puts "$corner: wrote $output"
