# icdot_dfxtp_1 schematic study

source [file join [file dirname [file normalize [info script]]] common.tcl]
package require md5

set report [file join $::root reports dfxtp_schematic.md]
set netlist [file join $::root build netlist icdot_dfxtp_1.spice]

# a figure of the committed report's tables: the row's cell by column
proc reported {label column} {
    foreach line [split [icdot::read_file $::report] \n] {
        set cells [lmap cell [split [string trim $line |] |] {string trim $cell}]
        if {[lindex $cells 0] eq $label} {
            return [lindex $cells $column]
        }
    }
    error "the report has no row $label"
}

puts "study: the report against the netlist"

test report-current {the report measured the schematic netlist as it is now} -body {
    regexp {MD5 ([0-9A-F]+)} [icdot::read_file $report] -> recorded
    expr {$recorded eq [md5::md5 -hex -file $netlist]}
} -result 1

test report-garbled {the report generator stops at a line it cannot read} -body {
    set dir [file join $::root build test study_garbled]
    file delete -force $dir
    file mkdir $dir
    foreach corner {tt ss} {
        icdot::write_file [file join $dir crossing_$corner.txt] "3.5 1.3 0.4\n"
        icdot::write_file [file join $dir dfxtp_$corner.txt] "tcq_rise = 2.7e-10\nsetup_rise = fast\n"
    }
    foreach corner {ss ss_cold} {
        icdot::write_file [file join $dir write_$corner.txt] "write_m1_level1 = 1.0\n"
    }
    set status [catch {exec tclsh [file join $::root scripts dfxtp_report.tcl] $netlist $dir [file join $dir report.md]} output]
    list $status [string match "*cannot read 'setup_rise = fast'*" $output] [file exists [file join $dir report.md]]
} -result {1 1 0}

test report-missing-figure {the report generator stops at a missing figure} -body {
    set dir [file join $::root build test study_missing]
    file delete -force $dir
    file mkdir $dir
    foreach corner {tt ss} {
        icdot::write_file [file join $dir crossing_$corner.txt] "3.5 1.3 0.4\n"
        icdot::write_file [file join $dir dfxtp_$corner.txt] "tcq_rise = 2.7e-10\n"
    }
    foreach corner {ss ss_cold} {
        icdot::write_file [file join $dir write_$corner.txt] "write_m1_level1 = 1.0\n"
    }
    set status [catch {exec tclsh [file join $::root scripts dfxtp_report.tcl] $netlist $dir [file join $dir report.md]} output]
    list $status [string match "*no figure tcq_fall at tt*" $output]
} -result {1 1}

puts "study: a second deck against the report at tt"

# benches/dfxtp_sweep.spice steps D in 2 ps across the reported setup of
# a rising D and measures clock-to-Q and the clock crossing its own way.
proc sweep {setup} {
    set dir [file join $::root build test sweep]
    file delete -force $dir
    file mkdir $dir
    set lo [expr {-$setup - 14}]
    set hi [expr {-$setup + 14}]
    set deck [file join $dir deck.spice]
    icdot::write_file $deck [join [list "* dfxtp sweep at tt" \
        ".lib [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice] tt" \
        ".temp 25" ".param vdd=1.8 lo=${lo}p hi=${hi}p step=2p" \
        ".include $::netlist" ".include [file join $::root benches dfxtp_sweep.spice]" .end] \n]\n
    set status [catch {exec env OMP_NUM_THREADS=1 ngspice -b $deck 2>@1} output]
    icdot::write_file [file join $dir ngspice.log] $output
    if {$status} {
        error "ngspice failed (log [file join $dir ngspice.log])"
    }
    regexp -line {^early_tcq\s*=\s*(\S+)} $output -> early
    regexp -line {^crossing\s*=\s*(\S+)} $output -> crossing
    set last {}
    set offset {}
    foreach line [split $output \n] {
        if {[regexp {^offset = (\S+)} $line -> offset]} {
            continue
        }
        if {[regexp {^tq\s*=\s*(\S+)} $line -> time] && $offset ne ""} {
            if {$time - 6e-9 <= 1.1 * $early} {
                set last $offset
            }
        }
    }
    if {$last eq ""} {
        error "no offset passed in the sweep (log [file join $dir ngspice.log])"
    }
    return [list [expr {-$last * 1e12}] [expr {$early * 1e12}] $crossing]
}

set setup [reported "Setup, D rising" 1]
lassign [sweep $setup] swept early crossing
puts "study: setup $setup ps reported, $swept ps swept; clock-to-Q [reported {Clock-to-Q, Q rising} 1] ps reported, $early ps swept; crossing $crossing V"

test sweep-setup {the swept setup of a rising D lies within 2 ps of the search's} -body {
    expr {abs($swept - $setup) <= 2}
} -result 1

test sweep-clock-to-q {the swept clock-to-Q of Q rising lies within 1 ps of the reported one} -body {
    expr {abs($early - [reported "Clock-to-Q, Q rising" 1]) <= 1}
} -result 1

test sweep-crossing {the crossing on the rising edge lies within 50 mV of the study's at ratio 3.5} -body {
    expr {abs($crossing - [reported 3.5 1]) <= 0.05}
} -result 1

cleanupTests
