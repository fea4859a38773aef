# icdot_dfxtp_1 master write during clock overlap

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require icdot

if {[llength $argv] != 3} {
    puts stderr "usage: dfxtp_write.tcl CORNER NETLIST OUTPUT"
    exit 2
}
lassign $argv corner netlist output
set vdd [dict get [icdot::spice::corner $corner] vdd]
set dir [file join $::icdot::home build study write $corner]
set includes [list $netlist [file join $::icdot::home benches dfxtp_write.spice]]
set session [icdot::spice::start $dir [icdot::spice::deck "dfxtp write $corner" $corner $includes]]
set lines {}
try {
    foreach value {1 0} {
        foreach level {1 0} {
            icdot::spice::send $session "alterparam value=$value"
            icdot::spice::send $session "alterparam level=$level"
            icdot::spice::send $session reset
            icdot::spice::send $session "tran 2p 5n"
            set held [icdot::spice::measure $session m_held {find v(xdut.m) at=2.9n}]
            if {abs($held - $value * $vdd) > 0.1 * $vdd} {
                error "M holds $held V before the write, not $value"
            }
            set final [icdot::spice::measure $session m_final {find v(xdut.m) at=5n}]
            # share of the way to the written value, 1 when the write completes
            set share [expr {abs($final - $value * $vdd) / $vdd}]
            lappend lines "write_m${value}_level$level = $share"
            puts [format "%s: M from %d, CLK and CLKB at %d, ends at %.3f V, %.2f of the way" $corner $value $level $final $share]
        }
    }
} finally {
    icdot::spice::stop $session
}
icdot::write_file $output [join $lines \n]\n
puts "$corner: wrote $output"
