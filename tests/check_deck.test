# Liberty figures against a second deck

source [file join [file dirname [file normalize [info script]]] common.tcl]

# benches/clkinv_check.spice on the extracted icdot_clkinv_2 at tt, with
# the load of the fourth index point
proc check_deck {load} {
    set dir [file join $::root build test check_deck]
    file delete -force $dir
    file mkdir $dir
    set deck [file join $dir deck.spice]
    icdot::write_file $deck [join [list "* clkinv check at tt" \
        ".lib [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice] tt" \
        ".temp 25" ".param vdd=1.8 load=${load}p" ".csparam vdd={vdd}" \
        ".include [file join $::root build extracted icdot_clkinv_2.spice]" \
        ".include [file join $::root benches clkinv_check.spice]" .end] \n]\n
    set status [catch {exec env OMP_NUM_THREADS=1 ngspice -b $deck 2>@1} output]
    icdot::write_file [file join $dir ngspice.log] $output
    if {$status} {
        error "ngspice failed (log [file join $dir ngspice.log])"
    }
    set figures {}
    foreach name {fall_delay rise_delay power charge_time} {
        dict set figures $name [icdot::spice::value [split $output \n] $name]
    }
    return $figures
}

set text [icdot::read_file [file join $::root build lib tt icdot_clkinv_2.lib]]
proc point {kind} {
    set table [icdot::liberty::read $::text A $kind]
    list [lindex [dict get $table index_1] 3] [lindex [dict get $table index_2] 2] [lindex [dict get $table rows] 3 2]
}
lassign [point cell_fall] slew load fall
lassign [point cell_rise] - - rise
lassign [point rise_power] - - rise_energy
lassign [point fall_power] - - fall_energy
regexp {capacitance : ([0-9.e-]+)} $text -> capacitance
puts "check deck: icdot_clkinv_2 at $slew ns and $load pF"
set figures [check_deck $load]
puts "check deck: $figures"

test check-slew {the check deck's slew is the table point's} -body {
    set slew
} -result 0.122474

test check-fall-delay {the Liberty fall delay is within 2% of the deck's} -body {
    expr {abs($fall * 1e-9 - [dict get $figures fall_delay]) <= 0.02 * [dict get $figures fall_delay]}
} -result 1

test check-rise-delay {the Liberty rise delay is within 2% of the deck's} -body {
    expr {abs($rise * 1e-9 - [dict get $figures rise_delay]) <= 0.02 * [dict get $figures rise_delay]}
} -result 1

test check-energy {rise plus fall energy is within 5% of the toggle power less the load's CV2} -body {
    set vdd 1.8
    set cycle [expr {[dict get $figures power] * 10e-9 - $load * 1e-12 * $vdd * $vdd}]
    set internal [expr {($rise_energy + $fall_energy) * 1e-12}]
    expr {abs($internal - $cycle) <= 0.05 * abs($cycle)}
} -result 1

# The constant-current figure counts charge between 20% and 80% of the
# input only, and the output swings wholly inside that window at 1 uA, so
# the gate-drain charge weighs more in it than in the Liberty figure's
# full swing. The two read 5.33 and 5.83 fF at tt, and 15% keeps a
# factor of 2 far outside.
test check-capacitance {pin capacitance is within 15% of the constant-current figure} -body {
    set measured [expr {1e-6 * [dict get $figures charge_time] / (0.6 * 1.8) * 1e12}]
    expr {abs($capacitance - $measured) <= 0.15 * $measured}
} -result 1

puts "check deck: icdot_dfxtp_1 event energy against benches/dfxtp_energy.spice"

# One table of one output pin of the tt icdot_dfxtp_1 group
proc flop_table {pin kind} {
    set text [icdot::read_file [file join $::root build lib tt icdot_dfxtp_1.lib]]
    set start [string first "pin (\"$pin\")" $text]
    set end [string first "\n        pin (" $text [expr {$start + 1}]]
    icdot::liberty::read [string range $text $start [expr {$end < 0 ? "end" : $end}]] CLK $kind
}

proc energy_deck {slew load} {
    set dir [file join $::root build test energy_deck]
    file delete -force $dir
    file mkdir $dir
    set deck [file join $dir deck.spice]
    icdot::write_file $deck [join [list "* flip-flop energy at tt" \
        ".lib [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice] tt" \
        ".temp 25" ".param vdd=1.8 ramp=[expr {$slew / 0.6}]n load=${load}p" \
        ".include [file join $::root build extracted icdot_dfxtp_1.spice]" \
        ".include [file join $::root benches dfxtp_energy.spice]" .end] \n]\n
    set status [catch {exec env OMP_NUM_THREADS=1 ngspice -b $deck 2>@1} output]
    icdot::write_file [file join $dir ngspice.log] $output
    if {$status} {
        error "ngspice failed (log [file join $dir ngspice.log])"
    }
    list [icdot::spice::value [split $output \n] rise_event] [icdot::spice::value [split $output \n] fall_event]
}

# Table point 3,0: 0.1225 ns and the smallest load, on both outputs alike
set slew [lindex [dict get [flop_table Q rise_power] index_1] 3]
set load [lindex [dict get [flop_table Q rise_power] index_2] 0]
set events [energy_deck $slew $load]
puts "check deck: deck events $events J at $slew ns and $load pF"
proc point_energy {pin kind} {
    expr {[lindex [dict get [flop_table $pin $kind] rows] 3 0] * 1e-12}
}

test check-flop-energy-rise {Q rising: the outputs' energies with Q's load CV2 are within 10% of the event's supply energy} -body {
    set sum [expr {[point_energy Q rise_power] + [point_energy QN fall_power] + $load * 1e-12 * 1.8 * 1.8}]
    puts "check deck: Liberty [format %.4g $sum] J, deck [format %.4g [lindex $events 0]] J"
    expr {abs($sum - [lindex $events 0]) <= 0.1 * [lindex $events 0]}
} -result 1

test check-flop-energy-fall {Q falling: the outputs' energies with QN's load CV2 are within 10% of the event's supply energy} -body {
    set sum [expr {[point_energy Q fall_power] + [point_energy QN rise_power] + $load * 1e-12 * 1.8 * 1.8}]
    puts "check deck: Liberty [format %.4g $sum] J, deck [format %.4g [lindex $events 1]] J"
    expr {abs($sum - [lindex $events 1]) <= 0.1 * [lindex $events 1]}
} -result 1

cleanupTests
