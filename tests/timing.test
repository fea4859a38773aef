# Search, pass criterion and ngspice session

source [file join [file dirname [file normalize [info script]]] common.tcl]

puts "timing: boundary search on stub verdicts"

proc stub {boundary side shift} {
    expr {$side eq "early" ? $shift <= $boundary : $shift >= $boundary}
}
proc search {boundary side start step {limit {}}} {
    icdot::timing::search [list stub $boundary $side] $side $start $step "stub $boundary" $limit
}

test search-setup-positive {an early-side boundary after the start is found to 1 ps} -body {
    dict get [search 137 early 0 20] boundary
} -result 137

test search-setup-negative {an early-side boundary before the start is found to 1 ps} -body {
    dict get [search -203 early 0 20] boundary
} -result -203

test search-hold-negative {a late-side boundary before the start is found to 1 ps} -body {
    dict get [search -141 late 0 20] boundary
} -result -141

test search-hold-positive {a late-side boundary after the start is found to 1 ps} -body {
    dict get [search 33 late 0 20] boundary
} -result 33

test search-count {a boundary 200 ps away takes at most 16 verdicts} -body {
    expr {[dict get [search 200 early 0 20] transients] <= 16}
} -result 1

test search-limit {a boundary beyond reach of the count is an error naming the point} -body {
    message {search 100000 early 0 20}
} -result {icdot: no boundary for stub 100000 within 16 transients}

test search-limit-just-past {a search one verdict short of its count fails} -body {
    set needed [dict get [search 137 early 0 20] transients]
    list [dict get [search 137 early 0 20 $needed] boundary] \
        [expr {[message {search 137 early 0 20 [expr {$needed - 1}]}] eq "icdot: no boundary for stub 137 within [expr {$needed - 1}] transients"}]
} -result {137 1}

test search-slow-setup {a setup boundary 1969 ps early is found within the count from the slowest ramps} -body {
    set times [icdot::timing::schedule 1.5e-9 1.5e-9]
    set step [expr {1e12 * ([dict get $times clock_ramp] + [dict get $times data_ramp]) / 10}]
    set found [search 1969 early 0 $step]
    list [dict get $found boundary] [expr {[dict get $found transients] <= 16}]
} -result {1969 1}

test search-slow-hold {a hold boundary 1606 ps early is found within the count from the slowest ramps} -body {
    set times [icdot::timing::schedule 1.5e-9 1.5e-9]
    set step [expr {1e12 * ([dict get $times clock_ramp] + [dict get $times data_ramp]) / 10}]
    set found [search -1606 late 0 $step]
    list [dict get $found boundary] [expr {[dict get $found transients] <= 16}]
} -result {-1606 1}

test search-window {a 500 ps window does not reach a boundary 1969 ps away} -body {
    message {icdot::timing::search [list stub 1969 early] early 0 500 "setup of D rise at 1.5 ns" 16 500}
} -result {icdot: no boundary for setup of D rise at 1.5 ns within the window of 500 ps}

test search-garbled-verdict {a verdict that is not 0 or 1 is an error} -body {
    message {icdot::timing::search {apply {{shift} {return maybe}}} early 0 20 garbled}
} -result {icdot: verdict 'maybe' for garbled at 0 ps}

test search-side {an unknown side is an error} -body {
    message {icdot::timing::search {stub 0 early} middle 0 20 side}
} -result {icdot: search side middle (expected early or late)}

puts "timing: the pass criterion of a point"

set reference 200e-12

test judge-pushout-inside {9.9% push-out passes} -body {
    dict get [icdot::timing::judge 1.8 1 [expr {1.099 * $reference}] 1.8 1.7 $reference] pass
} -result 1

test judge-pushout-past {10.1% push-out fails} -body {
    dict get [icdot::timing::judge 1.8 1 [expr {1.101 * $reference}] 1.8 1.7 $reference] pass
} -result 0

test judge-final-rise {Q rising must end above 90% of the rail} -body {
    list [dict get [icdot::timing::judge 1.8 1 $reference 1.63 1.7 $reference] pass] \
        [dict get [icdot::timing::judge 1.8 1 $reference 1.61 1.7 $reference] pass]
} -result {1 0}

test judge-final-fall {Q falling must end below 10% of the rail} -body {
    list [dict get [icdot::timing::judge 1.8 0 $reference 0.17 0.1 $reference] pass] \
        [dict get [icdot::timing::judge 1.8 0 $reference 0.19 0.1 $reference] pass]
} -result {1 0}

test judge-glitch-rise {Q rising must not return below half swing} -body {
    list [dict get [icdot::timing::judge 1.8 1 $reference 1.8 0.91 $reference] pass] \
        [dict get [icdot::timing::judge 1.8 1 $reference 1.8 0.89 $reference] pass]
} -result {1 0}

test judge-glitch-fall {Q falling must not return above half swing} -body {
    list [dict get [icdot::timing::judge 1.8 0 $reference 0 0.89 $reference] pass] \
        [dict get [icdot::timing::judge 1.8 0 $reference 0 0.91 $reference] pass]
} -result {1 0}

test judge-hold-glitch-rise {a hold point of Q rising passes a 0.179 V glitch and fails a 0.181 V one, on either node} -body {
    lmap glitches {{Q 0.179 storage 0.02} {Q 0.181 storage 0.02} {Q 0.02 storage 0.179} {Q 0.02 storage 0.181}} {
        dict get [icdot::timing::judge 1.8 1 $reference 1.8 1.7 $reference $glitches 1.8] pass
    }
} -result {1 0 1 0}

test judge-hold-glitch-fall {a hold point of Q falling bounds the glitch the same way} -body {
    lmap glitches {{Q 0.179 storage 0.02} {Q 0.181 storage 0.02}} {
        dict get [icdot::timing::judge 1.8 0 $reference 0 0.1 $reference $glitches 0] pass
    }
} -result {1 0}

test judge-hold-worst-node {the failing node is named whichever of the two is worse} -body {
    list [dict get [icdot::timing::judge 1.8 1 $reference 1.8 1.7 $reference {Q 0.3 storage 0.02} 1.8] why] \
        [dict get [icdot::timing::judge 1.8 1 $reference 1.8 1.7 $reference {Q 0.02 storage 0.3} 1.8] why]
} -result {{Q glitches by 0.3 V} {storage glitches by 0.3 V}}

test judge-hold-never-settled {a node that never reaches its rail fails the point} -body {
    dict get [icdot::timing::judge 1.8 1 $reference 1.8 1.7 $reference {Q 0.02 storage {}} 1.8] why
} -result {storage never reaches its rail}

test judge-hold-stored {Q after CLK fell must lie within 10% of the captured rail} -body {
    list [dict get [icdot::timing::judge 1.8 1 $reference 1.8 1.7 $reference {Q 0 storage 0} 1.63] pass] \
        [dict get [icdot::timing::judge 1.8 1 $reference 1.8 1.7 $reference {Q 0 storage 0} 1.61] pass] \
        [dict get [icdot::timing::judge 1.8 0 $reference 0 0.1 $reference {Q 0 storage 0} 0.19] pass]
} -result {1 0 0}

puts "timing: seeds of the constraint searches"

set times [icdot::timing::schedule 0.5e-9 0.01e-9]

test seed-first {the first table point has no seed} -body {
    icdot::char::seed {} 0 0 $times
} -result {}

test seed-both {a point with a left neighbour and a row above is predicted from both, with 10 ps steps} -body {
    icdot::char::seed {0,0 100 0,1 220 1,0 150} 1 1 $times
} -result {270 10}

test seed-one {a point with one neighbour starts there, with a tenth of its ramps as the step} -body {
    list [icdot::char::seed {0,0 100} 0 1 $times] [icdot::char::seed {0,0 100 0,1 220 0,2 400} 1 0 $times]
} -result {{100 85} {100 85}}

test seed-missing {a neighbour that was never searched is an error} -body {
    catch {icdot::char::seed {0,0 100} 1 1 $times}
} -result 1

puts "timing: ngspice output"

test value-plain {a measurement line gives its value} -body {
    icdot::spice::value {{tf                  =  8.158357e-11 targ=  1.13e-09 trig=  1.05e-09}} tf
} -result 8.158357e-11

test value-garbled {a value that is not a number is an error} -body {
    message {icdot::spice::value {{tcq = abc}} tcq}
} -result {icdot: ngspice printed tcq = abc, which is not a number}

test value-missing {a missing value is an error} -body {
    message {icdot::spice::value {{tcq =}} tcq}
} -result {icdot: ngspice printed 0 values of tcq}

test value-twice {a value printed twice is an error} -body {
    message {icdot::spice::value {{tcq = 1e-10} {tcq = 2e-10}} tcq}
} -result {icdot: ngspice printed 2 values of tcq}

puts "timing: ngspice session errors"

set dir [file join $::root build test session]
set session [icdot::spice::start $dir [icdot::spice::deck "inverter" tt [list [file join $::cases spice inverter.spice]]]]

test session-measure {a transient and a measurement give a delay} -body {
    icdot::spice::send $session "tran 1p 3n"
    set delay [icdot::spice::measure $session tf {trig v(a) val=0.9 rise=1 targ v(y) val=0.9 fall=1}]
    expr {$delay > 10e-12 && $delay < 200e-12}
} -result 1

test session-failed-measure {a failed measurement stops outside a search} -body {
    message {icdot::spice::measure $session late {trig v(a) val=0.9 rise=2 targ v(y) val=0.9 fall=1}}
} -match glob -result {icdot: ngspice: *out of interval*}

test session-allowed-failure {a failed measurement inside a search is an empty figure} -body {
    icdot::spice::measure $session late {trig v(a) val=0.9 rise=2 targ v(y) val=0.9 fall=1} 1
} -result {}

test session-error {an unknown command is an ngspice error} -body {
    message {icdot::spice::send $session "tran_typo 1p 3n"}
} -match glob -result {icdot: ngspice: tran_typo: no such command*}

test session-transients {the session counts its transients} -body {
    icdot::spice::transients $session
} -result 1
icdot::spice::stop $session

test session-fatal-load {a deck that ngspice cannot load is an error, not a hang} -body {
    message {icdot::spice::start [file join $::root build test fatal] [icdot::spice::deck fatal tt [list [file join $::cases spice fatal.spice]]]}
} -match glob -result {icdot: ngspice stopped at a fatal error in 'echo loaded' *}

puts "timing: points of a search against the flip-flop bench"

set recipe [dict get $icdot::char::recipes icdot_dfxtp_1]
set netlist [file join $::root build netlist icdot_dfxtp_1.spice]
set bench [file join $::root build test flop_point timing.spice]
icdot::write_file $bench [icdot::timing::bench icdot_dfxtp_1 [icdot::subckt_ports $netlist icdot_dfxtp_1] $recipe]
set flop [icdot::spice::start [file join $::root build test flop_point] [icdot::spice::deck "flop point" tt [list $netlist $bench]]]
set times [icdot::timing::schedule 0.1e-9 0.1e-9]
set reference [icdot::timing::clock_to_q $flop 1.8 $times 1 5e-15]

test point-late-continues {a D edge 100 ps after the clock is a failing point, not an error} -body {
    set result [icdot::timing::point $flop 1.8 $times setup 1 100e-12 5e-15 $reference]
    list [dict get $result pass] [dict get $result why]
} -result {0 {Q did not move at the edge}}

test point-early-passes {a D edge half a phase before the clock passes} -body {
    dict get [icdot::timing::point $flop 1.8 $times setup 1 -1e-9 5e-15 $reference] pass
} -result 1

test point-hold-late {a hold point whose D moves 300 ps after the clock passes with its glitches judged} -body {
    set falling [icdot::timing::clock_to_q $flop 1.8 $times 0 5e-15]
    list [icdot::timing::point $flop 1.8 $times hold 1 300e-12 5e-15 $reference s] \
        [dict get [icdot::timing::point $flop 1.8 $times hold 0 300e-12 5e-15 $falling s] pass]
} -match glob -result {{pass 1 tcq * why ok} 1}

test point-hold-early {a hold point whose D moves back 200 ps before the clock fails} -body {
    dict get [icdot::timing::point $flop 1.8 $times hold 1 -200e-12 5e-15 $reference s] pass
} -result 0
test point-hold-no-storage {a hold point without the storage node is an error} -body {
    message {icdot::timing::point $flop 1.8 $times hold 1 300e-12 5e-15 $reference}
} -result {icdot: a hold point needs the flip-flop's storage node}

icdot::spice::stop $flop

test reference-stuck {a reference point whose Q never moves stops the run} -body {
    set stuck [icdot::spice::start [file join $::root build test stuck_flop] [icdot::spice::deck "stuck flop" tt \
        [list [file join $::cases spice stuck_flop.spice] $bench]]]
    set result [message {icdot::timing::clock_to_q $stuck 1.8 $times 1 5e-15}]
    icdot::spice::stop $stuck
    set result
} -result {icdot: reference point for Q rising failed: Q did not move at the edge}

puts "timing: the bench around a flip-flop"

test bench-pins {the bench puts the recipe's clock, data and outputs on its nodes, in the cell's port order} -body {
    set text [icdot::timing::bench icdot_dfxtp_1 {CLK D VGND VNB VPB VPWR Q QN} $recipe]
    list [regexp -inline -line {^xdut .*$} $text] [regexp -inline -line {^\.ic .*$} $text] [regexp -all -line {^cq} $text]
} -result {{{xdut clk d vgnd vgnd vpwr vpwr q qn icdot_dfxtp_1}} {{.ic v(xdut.s)={initial*vdd}}} 2}

test bench-ties {a pin that the recipe ties is held at its level} -body {
    set tied [dict replace $recipe ties {R 0 S 1} outputs {Q {function IQ loads {0.001}}}]
    regexp -inline -line {^xdut .*$} [icdot::timing::bench icdot_dfsrq_1 {CLK D R S VGND VNB VPB VPWR Q} $tied]
} -result {{xdut clk d vgnd vpwr vgnd vgnd vpwr vpwr q icdot_dfsrq_1}}

test bench-unknown-port {a port that the recipe does not name is an error} -body {
    message {icdot::timing::bench icdot_dfxtp_1 {CLK D SCE VGND VNB VPB VPWR Q QN} $recipe}
} -result {icdot: port SCE of icdot_dfxtp_1 has no node on the timing bench}

test corner-unknown {an unknown corner is an error} -body {
    message {icdot::spice::corner nokit_corner}
} -result {icdot: unknown corner nokit_corner (expected tt, ss, ss_cold)}

cleanupTests
