# Flip-flop hold bench

source [file join [file dirname [file normalize [info script]]] common.tcl]

# Start one copy of a hold deck on the extracted icdot_dfxtp_1 at tt and
# 125 C, the row's temperature, in its own folder under build/test.
proc start_hold {name bench} {
    set dir [file join $::root build test hold_bench $name]
    file delete -force $dir
    file mkdir $dir
    icdot::write_file [file join $dir deck.spice] [join [list "* hold bench $name at tt and 125 C" \
        ".lib [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice] tt" \
        ".temp 125" ".param vdd=1.8" \
        ".include [file join $::root build extracted icdot_dfxtp_1.spice]" \
        ".include [file normalize $bench]" .end] \n]\n
    icdot::write_file [file join $dir .spiceinit] "set num_threads=1\n"
    set channel [open "|sh -c {cd \"\$0\" && OMP_NUM_THREADS=1 exec ngspice -b deck.spice 2>&1} [list $dir]" r]
    return [list $name $dir $channel]
}

# Wait for a started copy and return its droop_v. A failed ngspice, an
# error line, or anything but one droop_v that is a number fails.
proc finish_hold {run} {
    lassign $run name dir channel
    set output [read $channel]
    set status [catch {close $channel}]
    set log [file join $dir ngspice.log]
    icdot::write_file $log $output
    if {$status} {
        error "hold bench $name: ngspice failed (log $log)"
    }
    set lines [split $output \n]
    set errors [lsearch -all -inline -regexp $lines {^\s*(Error|ERROR)}]
    if {[llength $errors] > 0} {
        error "hold bench $name: [string trim [lindex $errors 0]] (log $log)"
    }
    set worst [lsearch -inline -regexp $lines {^worst window }]
    puts "hold bench: $name, [string trim $worst]"
    icdot::spice::value $lines droop_v
}

proc hold {name bench} {
    finish_hold [start_hold $name $bench]
}

puts "hold bench: a garbled copy and a copy that stops with an error"

test hold-garbled {a copy whose figure line has lost its equals sign fails} -body {
    message {hold garbled [file join $::cases hold garbled.spice]}
} -result {icdot: ngspice printed 0 values of droop_v}

test hold-error {a deck that stops ngspice with an error fails} -body {
    string match "hold bench fatal: ngspice failed*" [message {hold fatal [file join $::cases spice fatal.spice]}]
} -result 1

# The two long decks run side by side, each in its own ngspice.
puts "hold bench: benches/dfxtp_hold.spice and the L11 copy at tt and 125 C, about 2.5 minutes"
set runs [list [start_hold bench [file join $::root benches dfxtp_hold.spice]] \
    [start_hold master_written [file join $::cases hold master_written.spice]]]
set figures {}
foreach run $runs {
    if {[catch {finish_hold $run} figure]} {
        puts "hold bench: $figure"
    }
    dict set figures [lindex $run 0] $figure
}
puts "hold bench: droop_v $figures"

test hold-figure {the bench's droop_v at tt and 125 C is positive and within the row's 0.15 V} -body {
    set droop [dict get $figures bench]
    expr {$droop > 0 && $droop <= 0.15}
} -result 1

test hold-master-written {writing M four times in each CLK low phase moves droop_v by at most 5 mV} -body {
    set moved [expr {abs([dict get $figures master_written] - [dict get $figures bench])}]
    puts "hold bench: the L11 copy moves droop_v by [format %.2f [expr {$moved * 1e3}]] mV"
    expr {$moved <= 0.005}
} -result 1

# A bench that judged M while CLK is low would read nearly VDD here,
# since the copy writes M from rail to rail.
test hold-master-not-judged {writing M in each CLK low phase leaves droop_v far below M's swing} -body {
    expr {[dict get $figures master_written] < 0.05}
} -result 1

cleanupTests
