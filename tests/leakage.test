# Settled flip-flop leakage

source [file join [file dirname [file normalize [info script]]] common.tcl]

set settling $::icdot::char::settling
set tolerance [dict get $settling tolerance]

puts "leakage: settled check on stub figures"

test steady-inside {windows 0.99% apart give the later figure} -body {
    icdot::char::steady CLK&D&Q [expr {1.0099 * 0.08}] 0.08
} -result 0.08

test steady-just-past {windows 1.01% apart stop the run with the state's name} -body {
    message {icdot::char::steady CLK&D&Q [expr {(1 + $tolerance + 0.0001) * 0.08}] 0.08}
} -result {icdot: leakage state CLK&D&Q has not settled: 0.08081 nW by 1e-06 s, 0.08 nW by 2e-06 s}

test steady-orders {the later window is taken whether the figure falls or rises} -body {
    list [icdot::char::steady !CLK&D&!Q 0.0805 0.0800] [icdot::char::steady !CLK&D&!Q 0.0800 0.0805]
} -result {0.0800 0.0805}

test steady-orders-past {windows 2% apart stop the run in either order} -body {
    list [message {icdot::char::steady !CLK&D&!Q 0.0816 0.08}] [message {icdot::char::steady !CLK&D&!Q 0.08 0.0816}]
} -result {{icdot: leakage state !CLK&D&!Q has not settled: 0.0816 nW by 1e-06 s, 0.08 nW by 2e-06 s} {icdot: leakage state !CLK&D&!Q has not settled: 0.08 nW by 1e-06 s, 0.0816 nW by 2e-06 s}}

test steady-zero {a zero figure, as ngspice gives for a window without a time point, stops the run} -body {
    message {icdot::char::steady CLK&!D&Q 0.08 0.0}
} -result {icdot: leakage state CLK&!D&Q: a window gave '0.0' nW}

test steady-garbled {a figure that is not a finite number stops the run} -body {
    list [message {icdot::char::steady CLK&!D&Q 0.08 {}}] [message {icdot::char::steady CLK&!D&Q 0.08 nan}] \
        [message {icdot::char::steady CLK&!D&Q 0.08 inf}]
} -result {{icdot: leakage state CLK&!D&Q: a window gave '' nW} {icdot: leakage state CLK&!D&Q: a window gave 'nan' nW} {icdot: leakage state CLK&!D&Q: a window gave 'inf' nW}}

puts "leakage: states on a stub ngspice"

# A stand-in for ngspice's answers to a leakage state: Q at the level D
# starts from, which is the stored value, and each window's figure from
# the lines in ::answers, keyed early or late.
proc stub_send {session command {allow {}}} {
    if {[regexp {^alter vd pwl = \[ 0 (\S+)} $command -> start]} {
        set ::start $start
    }
    if {[regexp {^meas tran held } $command]} {
        return [list "held = [expr {[info exists ::held] ? $::held : $::start}]"]
    }
    if {[regexp {^meas tran leakage avg leakage from=(\S+)} $command -> from]} {
        set window [expr {$from == [lindex [dict get $::settling early] 0] ? "early" : "late"}]
        return [dict get $::answers $window]
    }
    return {}
}

# a script run with the stub in place of icdot::spice::send
proc stubbed {script} {
    rename ::icdot::spice::send ::real_send
    rename ::stub_send ::icdot::spice::send
    try {
        uplevel 1 $script
    } finally {
        rename ::icdot::spice::send ::stub_send
        rename ::real_send ::icdot::spice::send
        unset -nocomplain ::held
    }
}

proc stub_state {stored level value} {
    stubbed {icdot::char::state_leakage stub 1.8 CLK D Q $stored $level $value}
}

test stub-states {all eight states in today's order and when strings, each the later window} -body {
    set ::answers {early {{leakage = 8.0e-11}} late {{leakage = 8.02e-11}}}
    set result {}
    dict for {when figure} [stubbed {icdot::char::flop_leakage stub 1.8 CLK D Q}] {
        lappend result $when [format %.4g $figure]
    }
    set result
} -result {!CLK&!D&!Q 0.0802 !CLK&D&!Q 0.0802 CLK&!D&!Q 0.0802 CLK&D&!Q 0.0802 !CLK&!D&Q 0.0802 !CLK&D&Q 0.0802 CLK&!D&Q 0.0802 CLK&D&Q 0.0802}

test stub-unsettled {a state whose windows lie 2% apart stops the run with its name} -body {
    set ::answers {early {{leakage = 8.16e-11}} late {{leakage = 8.0e-11}}}
    message {stub_state 1 1 0}
} -result {icdot: leakage state CLK&!D&Q has not settled: 0.0816 nW by 1e-06 s, 0.08 nW by 2e-06 s}

test stub-missing {a window without its figure stops the run} -body {
    set ::answers {early {{leakage = 8.0e-11}} late {}}
    message {stub_state 0 0 1}
} -result {icdot: ngspice printed 0 values of leakage}

test stub-garbled {a window whose figure is not a finite number stops the run} -body {
    set result {}
    foreach garbled {abc nan -inf} {
        set ::answers [list early [list "leakage = $garbled"] late {{leakage = 8.0e-11}}]
        lappend result [message {stub_state 0 0 1}]
    }
    set result
} -result {{icdot: ngspice printed leakage = abc, which is not a number} {icdot: ngspice printed leakage = nan, which is not a number} {icdot: ngspice printed leakage = -inf, which is not a number}}

test stub-zero {a window that averages to zero stops the run} -body {
    set ::answers {early {{leakage = 8.0e-11}} late {{leakage = 0.000000e+00 from= 1.8e-06 to= 2.1e-06}}}
    message {stub_state 0 0 1}
} -result {icdot: leakage state !CLK&D&!Q: a window gave '0.0' nW}

test stub-lost-state {a Q that has left the stored value stops the run with the state's name} -body {
    set ::answers {early {{leakage = 8.0e-11}} late {{leakage = 8.0e-11}}}
    set ::held 0.9
    message {stub_state 1 0 0}
} -result {icdot: leakage state !CLK&!D&Q: Q is at 0.9 V at 8e-07 s, not 1}

puts "leakage: !CLK&D&!Q at tt in a session on the characterisation bench"

set netlist [file join $::root build extracted icdot_dfxtp_1.spice]
set dir [file join $::root build test leakage_session]
file delete -force $dir
file mkdir $dir
icdot::char::bench [file join $dir bench.spice] icdot_dfxtp_1 [icdot::subckt_ports $netlist icdot_dfxtp_1] {CLK D} {Q QN}
set session [icdot::spice::start $dir [icdot::spice::deck "icdot_dfxtp_1 tt leakage" tt [list $netlist [file join $dir bench.spice]]]]
try {
    lassign [icdot::char::state_leakage $session 1.8 CLK D Q 0 0 1] when settled
} finally {
    icdot::spice::stop $session
}
puts "leakage: $when [format %.4g $settled] nW settled"

puts "leakage: benches/dfxtp_leakage.spice at tt"

set dir [file join $::root build test leakage_deck]
file delete -force $dir
file mkdir $dir
set deck [file join $dir deck.spice]
icdot::write_file $deck [join [list "* dfxtp leakage at tt" \
    ".lib [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice] tt" \
    ".temp 25" ".param vdd=1.8" ".include $netlist" \
    ".include [file join $::root benches dfxtp_leakage.spice]" .end] \n]\n
set status [catch {exec env OMP_NUM_THREADS=1 ngspice -b $deck 2>@1} output]
icdot::write_file [file join $dir ngspice.log] $output
if {$status} {
    error "ngspice failed (log [file join $dir ngspice.log])"
}
set lines [split $output \n]
set deck_leakage [expr {[icdot::spice::value $lines leakage] * 1e9}]
set deck_q [icdot::spice::value $lines q]
puts "leakage: deck [format %.4g $deck_leakage] nW with Q at [format %.3g $deck_q] V"

test deck-state {the session measured !CLK&D&!Q and the deck holds Q within 10% of 0 V} -body {
    list $when [expr {abs($deck_q) < 0.1 * 1.8}]
} -result {!CLK&D&!Q 1}

test deck-leakage {the settled leakage lies within 20% of the deck's} -body {
    expr {$deck_leakage > 0 && abs($settled - $deck_leakage) <= 0.2 * $deck_leakage}
} -result 1

cleanupTests
