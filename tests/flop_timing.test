# Flip-flop pulse widths and pin energy

source [file join [file dirname [file normalize [info script]]] common.tcl]

puts "flop timing: pulse width search on stub verdicts"

# A stub verdict that passes at and above boundary, and fails when it is
# asked for a width under floor, which no search may do.
proc stub {boundary floor shift} {
    if {$shift < $floor} {
        error "asked for $shift ps under the floor of $floor ps"
    }
    expr {$shift >= $boundary}
}
proc width {boundaries floor {guess 0}} {
    set verdicts [lmap boundary $boundaries {list stub $boundary $floor}]
    icdot::timing::width $verdicts $floor $guess 20 "stub pulse"
}

test width-floor {verdicts that pass at the floor give the floor itself} -body {
    dict get [width {800 700} 833.335] boundary
} -result 833.335

test width-search {a boundary above the floor is found to 1 ps} -body {
    dict get [width 172 16.668 86] boundary
} -result 172

test width-just-above-floor {a boundary 1 ps above a fractional floor is found without asking under the floor} -body {
    dict get [width 835 833.335 0] boundary
} -result 835

test width-worst-first {the wider of two unequal boundaries wins, wider first} -body {
    dict get [width {182 150} 16.668 80] boundary
} -result 182

test width-worst-second {the wider of two unequal boundaries wins, wider second} -body {
    dict get [width {150 182} 16.668 80] boundary
} -result 182

test width-count {a boundary 165 ps above the floor takes at most 16 verdicts a search} -body {
    expr {[dict get [width 182 16.668 0] verdicts] <= 17}
} -result 1

test width-no-bracket {a width that never passes is an error naming the point} -body {
    message {icdot::timing::width [list {stub 1e9 0}] 16.668 0 20 "high pulse of CLK at a 0.01 ns slew"}
} -result {icdot: no boundary for high pulse of CLK at a 0.01 ns slew within 16 transients}

test width-garbled-verdict {a verdict that is not 0 or 1 is an error} -body {
    message {icdot::timing::width [list {apply {{shift} {return maybe}}}] 16.668 0 20 garbled}
} -result {icdot: verdict 'maybe' for garbled at 16.668 ps}

puts "flop timing: the pass criterion of a pulse"

set reference 275e-12

test pulse-pushout-inside {9.9% push-out after a pulse passes} -body {
    dict get [icdot::timing::pulse_judge 1.8 1 [expr {1.099 * $reference}] 1.8 1.7 $reference] pass
} -result 1

test pulse-pushout-past {10.1% push-out after a pulse fails} -body {
    dict get [icdot::timing::pulse_judge 1.8 1 [expr {1.101 * $reference}] 1.8 1.7 $reference] pass
} -result 0

test pulse-end-inside {Q rising that ends 9.9% of VDD short of its rail passes} -body {
    dict get [icdot::timing::pulse_judge 1.8 1 $reference [expr {1.8 - 0.099 * 1.8}] 1.7 $reference] pass
} -result 1

test pulse-end-past {Q rising that ends 10.1% of VDD short of its rail fails} -body {
    dict get [icdot::timing::pulse_judge 1.8 1 $reference [expr {1.8 - 0.101 * 1.8}] 1.7 $reference] pass
} -result 0

test pulse-end-falling-past {Q falling that ends at 10.1% of VDD fails} -body {
    dict get [icdot::timing::pulse_judge 1.8 0 $reference [expr {0.101 * 1.8}] 0.1 $reference] pass
} -result 0

test pulse-return-inside {Q rising whose lowest level after the crossing stays just above half swing passes} -body {
    dict get [icdot::timing::pulse_judge 1.8 1 $reference 1.8 0.901 $reference] pass
} -result 1

test pulse-return-past {Q rising that returns just below half swing fails} -body {
    dict get [icdot::timing::pulse_judge 1.8 1 $reference 1.8 0.899 $reference] pass
} -result 0

test pulse-no-move {Q that did not move after the pulse fails} -body {
    dict get [icdot::timing::pulse_judge 1.8 1 {} {} {} $reference] why
} -result {Q did not move after the pulse}

test pulse-garbled-end {a level of Q that is not a number stops the run} -body {
    message {icdot::timing::pulse_judge 1.8 1 $reference nan 1.7 $reference}
} -result {icdot: pulse point: final 'nan' is not a number}

test pulse-missing-peak {a missing level of Q after the crossing stops the run} -body {
    message {icdot::timing::pulse_judge 1.8 1 $reference 1.8 {} $reference}
} -result {icdot: pulse point: peak '' is not a number}

test pulse-kind {an unknown pulse kind is an error} -body {
    message {icdot::timing::pulse_schedule 0.01e-9 middle 200e-12}
} -result {icdot: pulse kind middle (expected high or low)}

puts "flop timing: pin energy rows on stub measurements"

set slews {0.01 0.5}

test rows-mean {a row value is the mean of a slew's two energies, in either order} -body {
    list [dict get [icdot::char::pin_rows CLK {rise_power {0.01 1 0.01 3 0.5 2 0.5 4} fall_power {0.01 5 0.01 7 0.5 6 0.5 8}} $slews] rise_power] \
        [dict get [icdot::char::pin_rows CLK {rise_power {0.01 3 0.01 1 0.5 4 0.5 2} fall_power {0.01 7 0.01 5 0.5 8 0.5 6}} $slews] fall_power]
} -result {{2.0 3.0} {6.0 7.0}}

test rows-missing {a slew with one energy stops the run} -body {
    message {icdot::char::pin_rows CLK {rise_power {0.01 1 0.01 3 0.5 2} fall_power {0.01 5 0.01 7 0.5 6 0.5 8}} $slews}
} -result {icdot: CLK: rise_power at 0.5 ns has 1 values, not 2}

test rows-garbled {an energy that is not a number stops the run} -body {
    message {icdot::char::pin_rows CLK {rise_power {0.01 1 0.01 3 0.5 2 0.5 4} fall_power {0.01 5 0.01 x 0.5 6 0.5 8}} $slews}
} -result {icdot: CLK: fall_power at 0.01 ns is 'x', not a number}

test rows-no-table {a missing table stops the run} -body {
    message {icdot::char::pin_rows D {rise_power {0.01 1 0.01 3 0.5 2 0.5 4}} $slews}
} -result {icdot: D: no fall_power}

puts "flop timing: the tt Liberty group of icdot_dfxtp_1"

set library [file join $::root build lib tt icdot_dfxtp_1.lib]
if {![file exists $library]} {
    error "no $library (tclsh tcl/icdot/cli.tcl char icdot_dfxtp_1 -corner tt)"
}
set text [icdot::read_file $library]

# a one-index table of an input pin's group, as a list of numbers
proc pin_table {pin group kind template} {
    set start [string first "pin (\"$pin\")" $::text]
    set end [string first "\n        pin (" $::text [expr {$start + 1}]]
    set body [string range $::text $start $end]
    set at [string first $group $body]
    if {$start < 0 || $at < 0} {
        error "no $group in pin $pin"
    }
    set pattern "$kind \\(\"$template\"\\) "
    append pattern {\{\s*index_1 \("([^"]*)"\);\s*values \("([^"]*)"\);}
    if {![regexp $pattern [string range $body $at end] -> index values]} {
        error "no $kind table in the $group of pin $pin"
    }
    return [dict create index [split [string map {" " ""} $index] ,] values [split [string map {" " ""} $values] ,]]
}

set high [pin_table CLK {timing_type : "min_pulse_width";} rise_constraint constraint_3_0_1]
set low [pin_table CLK {timing_type : "min_pulse_width";} fall_constraint constraint_3_0_1]
puts "flop timing: high pulse [dict get $high values] ns, low pulse [dict get $low values] ns"

test library-pulse-ramps {each pulse width keeps both ramps of its CLK slew} -body {
    set short {}
    foreach table [list $high $low] {
        foreach slew [dict get $table index] value [dict get $table values] {
            if {$value < $slew / 0.6} {
                lappend short $slew $value
            }
        }
    }
    set short
} -result {}

test library-pin-power {CLK and D have a rise and a fall energy at every slew of the library} -body {
    lmap {pin kind} {CLK rise_power CLK fall_power D rise_power D fall_power} {
        set table [pin_table $pin "internal_power () \{" $kind power_inputs_1]
        expr {[llength [dict get $table values]] == [llength $icdot::char::slews]
              && [llength [lsearch -all -not -regexp [dict get $table values] {^-?[0-9.]+(e-?[0-9]+)?$}]] == 0}
    }
} -result {1 1 1 1}

# A deck on the extracted netlist at tt with the given parameters.
# Returns the deck's output lines.
proc deck {bench name params} {
    set dir [file join $::root build test $name]
    file delete -force $dir
    file mkdir $dir
    set deck [file join $dir deck.spice]
    icdot::write_file $deck [join [list "* [file tail $bench] at tt" \
        ".lib [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice] tt" \
        ".temp 25" ".param vdd=1.8 $params" \
        ".include [file join $::root build extracted icdot_dfxtp_1.spice]" ".include $bench" .end] \n]\n
    set status [catch {exec env OMP_NUM_THREADS=1 ngspice -b $deck 2>@1} output]
    icdot::write_file [file join $dir ngspice.log] $output
    if {$status} {
        error "ngspice failed (log [file join $dir ngspice.log])"
    }
    return [split $output \n]
}

puts "flop timing: clock energy per cycle at 0.1225 ns against benches/dfxtp_clock_energy.spice"

set slew 0.122474
set at [lsearch -exact $icdot::char::slews $slew]
set rise [lindex [dict get [pin_table CLK "internal_power () \{" rise_power power_inputs_1] values] $at]
set fall [lindex [dict get [pin_table CLK "internal_power () \{" fall_power power_inputs_1] values] $at]
set lines [deck [file join $::root benches dfxtp_clock_energy.spice] clock_energy "ramp=[expr {$slew / 0.6}]n"]
set cycles [list [icdot::spice::value $lines cycle_zero] [icdot::spice::value $lines cycle_one]]
set ends [list [icdot::spice::value $lines qzero_end] [icdot::spice::value $lines qone_end]]
set cycle [expr {([lindex $cycles 0] + [lindex $cycles 1]) / 2 * 1e15}]
set liberty [expr {($rise + $fall) * 1e3}]
puts [format "flop timing: Liberty rise %.3f fJ plus fall %.3f fJ is %.3f fJ, deck %.3f fJ (D = 0) and %.3f fJ (D = 1) per cycle" \
    [expr {$rise * 1e3}] [expr {$fall * 1e3}] $liberty [expr {[lindex $cycles 0] * 1e15}] [expr {[lindex $cycles 1] * 1e15}]]

test clock-energy-held {in the deck each Q holds its D to the end} -body {
    expr {[lindex $ends 0] < 0.18 && [lindex $ends 1] > 1.62}
} -result 1

test clock-energy-cycle {CLK rise plus fall energy lies within 10% of the deck's mean energy per cycle} -body {
    expr {abs($liberty - $cycle) <= 0.1 * $cycle}
} -result 1

puts "flop timing: high pulse width at 0.01 ns against benches/dfxtp_pulse_sweep.spice"

# Widths of the sweep deck by the criterion of icdot::timing::pulse: Q
# crosses half swing at most 10% later than after a 2.5 ns pulse, never
# crosses back, and ends within 10% of VDD of its rail. Returns width in
# ps -> why, ok for a pass.
proc pulse_points {lines up} {
    set long [icdot::spice::value $lines long_tcq]
    set result {}
    set width {}
    set figures {}
    foreach line [concat $lines [list "width = end"]] {
        if {[regexp {^width = (\S+)} $line -> value]} {
            if {$width ne ""} {
                if {![dict exists $figures qend]} {
                    error "the pulse deck printed no qend at $width ps"
                }
                set why ok
                if {![dict exists $figures tq]} {
                    set why "Q did not move"
                } elseif {[dict get $figures tq] - 5.5e-9 > 1.1 * $long} {
                    set why "push-out"
                } elseif {[dict exists $figures back]} {
                    set why "Q returns"
                } elseif {abs([dict get $figures qend] - 1.8 * $up) > 0.18} {
                    set why "Q ends at [dict get $figures qend] V"
                }
                dict set result $width $why
            }
            if {$value ne "end"} {
                set width [expr {round($value * 1e12)}]
            }
            set figures {}
            continue
        }
        if {$width ne "" && [regexp {^(tq|back|qend)\s*=\s*(\S+)} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $result
}

set characterised [expr {round([lindex [dict get $high values] 0] * 1000)}]
set points {}
foreach up {1 0} {
    set lines [deck [file join $::root benches dfxtp_pulse_sweep.spice] pulse_sweep_$up \
        "up=$up ramp={0.01n/0.6} lo=[expr {$characterised - 11}]p hi=[expr {$characterised + 11}]p step=2p"]
    dict for {width why} [pulse_points $lines $up] {
        if {![dict exists $points $width] || [dict get $points $width] eq "ok"} {
            dict set points $width $why
        }
    }
}
set swept {}
foreach width [lsort -integer -decreasing [dict keys $points]] {
    if {[dict get $points $width] ne "ok"} {
        break
    }
    set swept $width
}
set short [expr {$characterised - 5}]
puts "flop timing: high pulse $characterised ps in Liberty, $swept ps swept; at $short ps [dict get $points $short]"

test pulse-swept {the Liberty high pulse width at 0.01 ns lies within 2 ps of the swept one} -body {
    expr {$swept ne "" && abs($swept - $characterised) <= 2}
} -result 1

test pulse-short {5 ps short of the Liberty high pulse width the deck fails the criterion} -body {
    expr {[dict get $points $short] ne "ok"}
} -result 1

cleanupTests
