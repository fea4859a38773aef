# dor4 transistors against the Verilog model's hold rule

source [file join [file dirname [file normalize [info script]]] common.tcl]

# Runs benches/dor4_late_fall.spice on the extracted netlist at tt and
# returns its figures. Any missing figure or ngspice error fails the test.
proc late_fall {} {
    set dir [file join $::root build test late_fall]
    file delete -force $dir
    file mkdir $dir
    set extracted [file join $::root build extracted icdot_dor4_1.spice]
    if {![file exists $extracted]} {
        error "no $extracted (make build)"
    }
    set deck [file join $dir deck.spice]
    icdot::write_file $deck [join [list \
        "* dor4 late fall at tt" \
        ".lib [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice] tt" \
        ".param vdd=1.8" \
        ".include $extracted" \
        ".include [file join $::root benches dor4_late_fall.spice]"] \n]\n
    set status [catch {exec env OMP_NUM_THREADS=1 ngspice -b $deck 2>@1} output]
    icdot::write_file [file join $dir ngspice.log] $output
    if {$status || [regexp -nocase -line {^\s*error} $output]} {
        error "ngspice failed (log [file join $dir ngspice.log])"
    }
    set figures {}
    foreach name {z_held z_precharged z_legal} {
        if {![regexp -line "^$name\\s*=\\s*(\\S+)" $output -> value] || ![string is double -strict $value]} {
            error "no figure $name (log [file join $dir ngspice.log])"
        }
        dict set figures $name $value
    }
    return $figures
}

puts "late fall: extracted icdot_dor4_1 at tt"
set figures [late_fall]
puts "late fall: $figures"

test late-fall-held {Z stays high after an input falls during evaluation} -body {
    expr {[dict get $figures z_held] > 0.9 * 1.8}
} -result 1

test late-fall-precharged {precharge brings Z low again} -body {
    expr {[dict get $figures z_precharged] < 0.1 * 1.8}
} -result 1

test late-fall-legal {an input that falls before evaluation leaves Z low} -body {
    expr {[dict get $figures z_legal] < 0.1 * 1.8}
} -result 1

cleanupTests
