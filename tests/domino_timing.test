# Domino setup, pulse widths and clock energy

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join [file dirname [file normalize [info script]]] domino_common.tcl]

puts "domino timing: the setup criterion"

test setup-limit-tt {Z at 10% of VDD passes and 1 mV above it fails, at 1.8 V} -body {
    list [icdot::char::setup_pass 1.8 0.18] [icdot::char::setup_pass 1.8 0.181]
} -result {1 0}

test setup-limit-ss {the bound follows VDD, at 1.6 V} -body {
    list [icdot::char::setup_pass 1.6 0.16] [icdot::char::setup_pass 1.6 0.161]
} -result {1 0}

test setup-garbled {a Z level that is not a number stops the run} -body {
    message {icdot::char::setup_pass 1.8 0.1x}
} -result {icdot: zpeak is '0.1x', not a number}

test setup-missing {an empty Z level stops the run} -body {
    message {icdot::char::setup_pass 1.8 {}}
} -result {icdot: zpeak is '', not a number}

test setup-floor {a setup below 0 is raised to 0, and 0 and above stay, in each order} -body {
    list [icdot::char::setup_floor {{-0.001 0.0 0.001}}] [icdot::char::setup_floor {{0.002 -0.45}}]
} -result {{{0.0 0.0 0.001}} {{0.002 0.0}}}

test setup-floor-garbled {a setup that is not a number stops the run} -body {
    message {icdot::char::setup_floor {{-0.05 x}}}
} -result {icdot: setup is 'x', not a number}

puts "domino timing: the pulse width criteria"

test width-limit {a crossing at the start of CLK's second ramp passes and 1 ps later fails} -body {
    list [icdot::char::width_pass 1.250e-9 1.250e-9] [icdot::char::width_pass 1.251e-9 1.250e-9]
} -result {1 0}

test width-no-crossing {a node that never crosses fails the point} -body {
    icdot::char::width_pass {} 1e-9
} -result 0

test width-garbled {a crossing that is not a number stops the run} -body {
    message {icdot::char::width_pass nan 1e-9}
} -result {icdot: crossing is 'nan', not a number}

test width-below-ramp {a pulse 1 ps shorter than its ramp fails without a transient} -body {
    list [icdot::char::domino_pulse no_session 1.8 CLK {A B C D} Z high A 833e-12 832e-12] \
        [icdot::char::domino_pulse no_session 1.8 CLK {A B C D} Z low {A B C D} 2.5e-9 2.499e-9]
} -result {0 0}

test width-seed {a width search starts at the ramp, or at the width before moved by half the change of ramp} -body {
    list [icdot::char::width_seed {} high [expr {0.5e-9 / 0.6}]] \
        [icdot::char::width_seed {ramp 16.67e-12 high 171 low 469} high [expr {0.5e-9 / 0.6}]] \
        [icdot::char::width_seed {ramp 16.67e-12 high 171 low 469} low [expr {0.5e-9 / 0.6}]]
} -result {{834 50} {834 10} {877 10}}

puts "domino timing: picking the slowest input"

test slowest-input-first {the slowest input wins when it comes first} -body {
    icdot::char::slowest_input {A 2.1e-10 B 1.9e-10 C 2.0e-10 D 1.8e-10}
} -result A

test slowest-input-last {the slowest input wins when it comes last} -body {
    icdot::char::slowest_input {A 1.8e-10 B 1.9e-10 C 2.0e-10 D 2.1e-10}
} -result D

test slowest-input-equal {of equal delays the first input is kept} -body {
    icdot::char::slowest_input {A 1.8e-10 B 2.1e-10 C 2.1e-10 D 2.0e-10}
} -result B

test slowest-input-garbled {a delay that is not a number stops the run} -body {
    message {icdot::char::slowest_input {A 1.8e-10 B abc}}
} -result {icdot: delay of B is 'abc', not a number}

puts "domino timing: measurements through a stub session"

# The stub session answers each measurement from ::replies by its name
# and every other command with nothing.
rename icdot::spice::send icdot::spice::real_send
proc icdot::spice::send {session command {allow {}}} {
    if {[regexp {^meas tran (\S+)} $command -> name]} {
        return [dict get $::replies $name]
    }
    return {}
}
set setup_times [icdot::char::domino_setup_schedule 0.01e-9 0.01e-9]

test stub-setup-garbled {a garbled Z level printed by ngspice stops a setup point} -body {
    set ::replies {zpeak {{zpeak = 1.2e-0x}}}
    message {icdot::char::domino_setup_point stub 1.8 CLK {A B C D} Z A $setup_times 0}
} -result {icdot: ngspice printed zpeak = 1.2e-0x, which is not a number}

test stub-setup-missing {a Z level that ngspice does not print stops a setup point} -body {
    set ::replies {zpeak {}}
    message {icdot::char::domino_setup_point stub 1.8 CLK {A B C D} Z A $setup_times 0}
} -result {icdot: ngspice printed 0 values of zpeak}

test stub-setup-outside {an input edge outside the bench is an error, not a point} -body {
    set ::replies {zpeak {{zpeak = 0}}}
    message {icdot::char::domino_setup_point stub 1.8 CLK {A B C D} Z A $setup_times 2e-9}
} -result {icdot: setup: A falling 2000 ps from the clock edge is outside the bench}

test stub-setup-no-bracket-pass {a setup search in which every point passes stops the run, naming the point} -body {
    set ::replies {zpeak {{zpeak = 0.01}}}
    message {icdot::char::domino_setup_table stub 1.8 CLK {A B C D} Z A {0.01 0.5 1.5}}
} -match glob -result {icdot: setup of A falling at CLK 0.01 ns, A 0.01 ns: A falling * ps from the clock edge is outside the bench}

test stub-setup-no-bracket-fail {a setup search in which every point fails stops the run, naming the point} -body {
    set ::replies {zpeak {{zpeak = 1.8}}}
    message {icdot::char::domino_setup_table stub 1.8 CLK {A B C D} Z A {0.01 0.5 1.5}}
} -match glob -result {icdot: setup of A falling at CLK 0.01 ns, A 0.01 ns: A falling -* ps from the clock edge is outside the bench}

test stub-pulse-failed {a crossing that ngspice reports as failed is a failing point} -body {
    set ::replies {crossing {{meas crossing failed!}}}
    icdot::char::domino_pulse stub 1.8 CLK {A B C D} Z high A 16.7e-12 500e-12
} -result 0

test stub-pulse-garbled {a garbled crossing stops a pulse point} -body {
    set ::replies {crossing {{crossing = 1.1e-9x}}}
    message {icdot::char::domino_pulse stub 1.8 CLK {A B C D} Z high A 16.7e-12 500e-12}
} -result {icdot: ngspice printed crossing = 1.1e-9x, which is not a number}

test stub-reference-missing {a reference delay that ngspice does not measure stops the run} -body {
    set ::replies {zrise {{zrise failed!}}}
    message {icdot::char::domino_rise_delays stub 1.8 CLK {A B C D} Z 16.7e-12}
} -match glob -result {icdot: ngspice printed 0 values of zrise}

rename icdot::spice::send {}
rename icdot::spice::real_send icdot::spice::send

# The tt Liberty file of the cell that make char writes.
set lib [file join $::root build lib tt icdot_dor4_1.lib]
if {![file exists $lib]} {
    error "no $lib (make char)"
}
set text [icdot::read_file $lib]

puts "domino timing: setup of A falling at CLK 0.5 ns, A 0.5 ns, the characteriser's search against benches/dor4_setup_sweep.spice"
set liberty [expr {round([lindex [table_rows [pin_group $text A {timing_type : "non_seq_setup_rising";}] fall_constraint] 1 1] * 1000)}]
set setup [measured_setup icdot_dor4_1 A 0.5]
set offset [expr {-$setup}]
set lines [run_deck icdot_dor4_1 [file join $::root benches dor4_setup_sweep.spice] \
    "clock_ramp={0.5n/0.6} data_ramp={0.5n/0.6} lo=[expr {$offset - 4}]p hi=[expr {$offset + 8}]p step=2p"]
set peaks [sweep_figures $lines offset zpeak]
puts "domino timing: setup $setup ps measured, $liberty ps in Liberty; Z peaks by offset from CLK: $peaks"

set swept [latest $peaks 0.18]
puts "domino timing: the deck passes up to $swept ps after CLK"

test setup-deck-swept {the deck's last passing offset lies within 2 ps of the measured setup} -body {
    expr {$swept ne "" && abs($swept - $offset) <= 2}
} -result 1

test setup-deck-later {6 ps after the measured setup the deck's Z rises past 10% of VDD} -body {
    expr {[dict get $peaks [expr {$offset + 6}]] > 0.18}
} -result 1

test setup-liberty-floor {the Liberty holds the measured setup raised to 0} -body {
    expr {$liberty == max(0, $setup)}
} -result 1

puts "domino timing: CLK pulse widths at 0.01 ns against benches/dor4_width_sweep.spice"
set widths [pin_group $text CLK {timing_type : "min_pulse_width";}]
set high [expr {round([lindex [table_rows $widths rise_constraint] 0 0] * 1000)}]
set low [expr {round([lindex [table_rows $widths fall_constraint] 0 0] * 1000)}]

set swept_high {}
foreach input {A B C D} {
    set flags [lmap name {a b c d} {expr {$name eq [string tolower $input]}}]
    set params "ramp={0.01n/0.6} kind=1 a=[lindex $flags 0] b=[lindex $flags 1] c=[lindex $flags 2] d=[lindex $flags 3]"
    set levels [sweep_figures [run_deck icdot_dor4_1 [file join $::root benches dor4_width_sweep.spice] \
        "$params lo=[expr {$high - 10}]p hi=[expr {$high + 10}]p step=2p"] width level]
    dict set swept_high $input [shortest $levels [expr {0.9 * 1.8}]]
}
set levels [sweep_figures [run_deck icdot_dor4_1 [file join $::root benches dor4_width_sweep.spice] \
    "ramp={0.01n/0.6} kind=0 a=1 b=1 c=1 d=1 lo=[expr {$low - 10}]p hi=[expr {$low + 10}]p step=2p"] width level]
set swept_low [shortest $levels [expr {0.95 * 1.8}]]
puts "domino timing: high pulse $high ps in Liberty, swept by input $swept_high; low pulse $low ps in Liberty, $swept_low ps swept"

test width-deck-high {the Liberty high pulse lies within 2 ps of the slowest input's swept width} -body {
    set slowest [tcl::mathfunc::max {*}[dict values $swept_high]]
    expr {abs($slowest - $high) <= 2}
} -result 1

test width-deck-low {the Liberty low pulse lies within 2 ps of the swept width} -body {
    expr {$swept_low ne "" && abs($swept_low - $low) <= 2}
} -result 1

puts "domino timing: CLK energy at 0.1225 ns against benches/dor4_clock_energy.spice"
set power [pin_group $text CLK {internal_power ()}]
set rise [expr {[lindex [table_rows $power rise_power] 0 3] * 1000}]
set fall [expr {[lindex [table_rows $power fall_power] 0 3] * 1000}]
set lines [run_deck icdot_dor4_1 [file join $::root benches dor4_clock_energy.spice] ""]
set deck_rise [icdot::spice::value $lines rise_fj]
set deck_fall [icdot::spice::value $lines fall_fj]
puts "domino timing: CLK rising [format %.4f $rise] fJ in Liberty, [format %.4f $deck_rise] fJ from the deck; falling [format %.4f $fall] fJ against [format %.4f $deck_fall] fJ"

test energy-deck-rise {the Liberty energy of CLK rising lies within 10% of the deck's} -body {
    expr {abs($rise - $deck_rise) <= 0.1 * abs($deck_rise)}
} -result 1

test energy-deck-fall {the Liberty energy of CLK falling lies within 10% of the deck's} -body {
    expr {abs($fall - $deck_fall) <= 0.1 * abs($deck_fall)}
} -result 1

cleanupTests
