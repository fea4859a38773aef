# icdot_dao21_1 setup and pulse widths against fine sweeps

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join [file dirname [file normalize [info script]]] domino_common.tcl]

# The tt Liberty file of the cell that make char writes.
set lib [file join $::root build lib tt icdot_dao21_1.lib]
if {![file exists $lib]} {
    error "no $lib (make char)"
}
set text [icdot::read_file $lib]

puts "dao21 timing: setup of A1 falling with A2 high at CLK 0.5 ns, A1 0.5 ns, the characteriser's search against benches/dao21_setup_sweep.spice"
set liberty [expr {round([lindex [table_rows [pin_group $text A1 {timing_type : "non_seq_setup_rising";}] fall_constraint] 1 1] * 1000)}]
set setup [measured_setup icdot_dao21_1 A1 0.5 A2]
set offset [expr {-$setup}]
set lines [run_deck icdot_dao21_1 [file join $::root benches dao21_setup_sweep.spice] \
    "clock_ramp={0.5n/0.6} data_ramp={0.5n/0.6} lo=[expr {$offset - 4}]p hi=[expr {$offset + 8}]p step=2p"]
set peaks [sweep_figures $lines offset zpeak]
set swept [latest $peaks 0.18]
puts "dao21 timing: setup $setup ps measured, $liberty ps in Liberty, the deck passes up to $swept ps after CLK; Z peaks by offset: $peaks"

test dao21-setup-swept {the deck's last passing offset lies within 2 ps of the measured setup} -body {
    expr {$swept ne "" && abs($swept - $offset) <= 2}
} -result 1

test dao21-setup-later {6 ps after the measured setup the deck's Z rises past 10% of VDD} -body {
    expr {[dict get $peaks [expr {$offset + 6}]] > 0.18}
} -result 1

test dao21-setup-liberty-floor {the Liberty holds the measured setup raised to 0} -body {
    expr {$liberty == max(0, $setup)}
} -result 1

puts "dao21 timing: CLK pulse widths at 0.01 ns against benches/dao21_width_sweep.spice"
set widths [pin_group $text CLK {timing_type : "min_pulse_width";}]
set high [expr {round([lindex [table_rows $widths rise_constraint] 0 0] * 1000)}]
set low [expr {round([lindex [table_rows $widths fall_constraint] 0 0] * 1000)}]

# the two minimal states that make Z rise: B1 alone, A1 with A2
set swept_high {}
foreach {state flags} {B1 {a1=0 a2=0 b1=1} A1+A2 {a1=1 a2=1 b1=0}} {
    set levels [sweep_figures [run_deck icdot_dao21_1 [file join $::root benches dao21_width_sweep.spice] \
        "ramp={0.01n/0.6} kind=1 $flags lo=[expr {$high - 10}]p hi=[expr {$high + 10}]p step=2p"] width level]
    dict set swept_high $state [shortest $levels [expr {0.9 * 1.8}]]
}
set levels [sweep_figures [run_deck icdot_dao21_1 [file join $::root benches dao21_width_sweep.spice] \
    "ramp={0.01n/0.6} kind=0 a1=1 a2=1 b1=1 lo=[expr {$low - 10}]p hi=[expr {$low + 10}]p step=2p"] width level]
set swept_low [shortest $levels [expr {0.95 * 1.8}]]
puts "dao21 timing: high pulse $high ps in Liberty, swept by state $swept_high; low pulse $low ps in Liberty, $swept_low ps swept"

test dao21-width-high {the Liberty high pulse lies within 2 ps of the slower state's swept width} -body {
    set values [dict values $swept_high]
    expr {"" ni $values && abs([tcl::mathfunc::max {*}$values] - $high) <= 2}
} -result 1

test dao21-width-low {the Liberty low pulse lies within 2 ps of the swept width} -body {
    expr {$swept_low ne "" && abs($swept_low - $low) <= 2}
} -result 1

cleanupTests
