# icdot_dfxtp_1 settled leakage

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require icdot

if {[llength $argv] != 1} {
    puts stderr "usage: dfxtp_leakage.tcl CORNER"
    exit 2
}
set corner [lindex $argv 0]
icdot::char::check_corner dfxtp_leakage.tcl $corner
set cell icdot_dfxtp_1
set vdd [dict get [icdot::spice::corner $corner] vdd]
set netlist [file join $::icdot::home build extracted $cell.spice]
if {![file exists $netlist]} {
    puts stderr "no extracted netlist $netlist (make build)"
    exit 1
}

# committed figures
set text [icdot::read_file [file join $::icdot::home lib icdot__[icdot::liberty::corner_name $corner].lib]]
set start [string first "cell (\"$cell\")" $text]
if {$start < 0} {
    puts stderr "no $cell in the committed $corner Liberty file"
    exit 1
}
set group [string range $text $start [string first "\n        pin (" $text $start]]
set committed {}
foreach {match value when} [regexp -all -inline {leakage_power \(\) \{\s*value : (\S+);\s*when : "([^"]+)";} $group] {
    dict set committed $when $value
}

# session on the characterisation bench
set dir [file join $::icdot::home build study leakage $corner]
file delete -force $dir
file mkdir $dir
icdot::char::bench [file join $dir bench.spice] $cell [icdot::subckt_ports $netlist $cell] {CLK D} {Q QN}
set session [icdot::spice::start $dir [icdot::spice::deck "$cell $corner leakage" $corner [list $netlist [file join $dir bench.spice]]]]
puts "$cell $corner: leakage in $dir"
try {
    set total 0
    foreach stored {0 1} {
        foreach level {0 1} {
            foreach value {0 1} {
                set started [clock milliseconds]
                lassign [icdot::char::state_leakage $session $vdd CLK D Q $stored $level $value] when figure
                set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
                set total [expr {$total + $seconds}]
                set old [expr {[dict exists $committed $when] ? [dict get $committed $when] : "none"}]
                puts [format "%-12s %.7g nW settled, %s nW in lib, %.2f s" $when $figure $old $seconds]
            }
        }
    }
    puts [format "%s %s: 8 states in %.1f s" $cell $corner $total]
} finally {
    icdot::spice::stop $session
}
