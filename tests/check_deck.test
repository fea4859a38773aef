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

test check-capacitance {pin capacitance is within 25% of the constant-current figure} -body {
    set measured [expr {1e-6 * [dict get $figures charge_time] / (0.6 * 1.8) * 1e12}]
    expr {abs($capacitance - $measured) <= 0.25 * $measured}
} -result 1

cleanupTests
