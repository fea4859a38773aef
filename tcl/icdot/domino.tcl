# Domino timing checks and clock energy

namespace eval icdot::char {
    variable domino_timing {
        slews {0.01 0.5 1.5} load 0.005 setup_glitch 0.10 risen 0.90 precharged 0.95
    }
}

# Setup of each input's falling edge to CLK rising, the minimum pulse
# widths on CLK and the energy of CLK's own edges, in the session of
# icdot::char::domino. Returns a dict of constraints and pin_power for
# icdot::liberty::cell. Each group prints its transient count.
proc icdot::char::domino_timing {session vdd recipe} {
    variable domino_timing
    set clock [dict get $recipe clock]
    set inputs [dict get $recipe inputs]
    set output [dict get $recipe output]
    set slews [dict get $domino_timing slews]
    set states [domino_states $recipe]
    icdot::spice::send $session "alter cload capacitance = [dict get $domino_timing load]p"

    # Setup of each input's fall
    # An input with several side states gets the largest setup of each
    # table point over them, the strictest. The measured setup is negative,
    # since the pull-down needs time to take the node down, but the Liberty
    # figure is never below 0: an input may fall only while CLK is low, and
    # the Verilog models make Z unknown for a fall while CLK is high.
    set constraints {}
    foreach input $inputs {
        set before [icdot::spice::transients $session]
        set rows {}
        foreach sides [dict get $states inputs $input] {
            set found [domino_setup_table $session $vdd $clock $inputs $output $input $slews $sides]
            set rows [expr {$rows eq "" ? $found : [lmap row $rows other $found {lmap a $row b $other {expr {max($a, $b)}}}]}]
        }
        puts "  setup of $input falling to $clock rising: [expr {[icdot::spice::transients $session] - $before}] transients, measured [join [lmap row $rows {join [lmap value $row {format %.3f $value}] { }}] { / }] ns"
        lappend constraints [dict create pin $input related $clock type non_seq_setup_rising \
            index_1 $slews index_2 $slews tables [dict create fall_constraint [setup_floor $rows]]]
    }

    # Pulse widths
    # The high pulse takes the slowest of the minimal states that make
    # the function true, in the order of their first input.
    set before [icdot::spice::transients $session]
    set evaluates [lsort -command [list apply {{inputs a b} {
        expr {[lsearch -exact $inputs [lindex $a 0]] - [lsearch -exact $inputs [lindex $b 0]]}
    }} $inputs] [dict get $states evaluates]]
    set high {}
    set low {}
    set previous {}
    foreach slew $slews {
        set ramp [ramp [expr {$slew * 1e-9}]]
        set state [split [slowest_input [domino_rise_delays $session $vdd $clock $inputs $output $ramp $evaluates]] +]
        set found [domino_width $session $vdd $clock $inputs $output high $state $ramp [width_seed $previous high $ramp]]
        lappend high [expr {$found * 1e-3}]
        set found_low [domino_width $session $vdd $clock $inputs $output low $inputs $ramp [width_seed $previous low $ramp]]
        lappend low [expr {$found_low * 1e-3}]
        set previous [dict create ramp $ramp high $found low $found_low]
    }
    lappend constraints [dict create pin $clock related $clock type min_pulse_width index_1 $slews \
        tables [dict create rise_constraint $high fall_constraint $low]]
    puts "  pulse widths of $clock: [expr {[icdot::spice::transients $session] - $before}] transients"

    # energy of CLK's edges
    set before [icdot::spice::transients $session]
    set rise_power {}
    set fall_power {}
    foreach slew $::icdot::char::slews {
        lassign [domino_clock_energy $session $vdd $clock $inputs $output [ramp [expr {$slew * 1e-9}]]] rise fall
        lappend rise_power [expr {$rise * 1e12}]
        lappend fall_power [expr {$fall * 1e12}]
    }
    puts "  energy of $clock alone: [expr {[icdot::spice::transients $session] - $before}] transients"

    return [dict create constraints $constraints \
        pin_power [dict create $clock [dict create rise_power $rise_power fall_power $fall_power]]]
}

# a setup table with every figure below 0 raised to 0
proc icdot::char::setup_floor {rows} {
    lmap row $rows {
        lmap value $row {
            number setup $value
            expr {max($value, 0.0)}
        }
    }
}

# Setup table of one input's fall, rows over CLK slew and columns over
# the input's slew, in ns, with the inputs in sides high throughout. The
# first point searches from the clock edge, and each later one from the
# prediction of icdot::char::seed.
proc icdot::char::domino_setup_table {session vdd clock inputs output input slews {sides {}}} {
    set shifts {}
    set rows {}
    for {set i 0} {$i < [llength $slews]} {incr i} {
        set row {}
        for {set j 0} {$j < [llength $slews]} {incr j} {
            set times [domino_setup_schedule [expr {[lindex $slews $i] * 1e-9}] [expr {[lindex $slews $j] * 1e-9}]]
            set seed [seed $shifts $i $j $times]
            if {$seed eq ""} {
                set seed [list 0 [expr {max(50, 1e12 * ([dict get $times clock_ramp] + [dict get $times data_ramp]) / 10)}]]
            }
            lassign $seed start step
            set label "setup of $input falling at $clock [lindex $slews $i] ns, $input [lindex $slews $j] ns"
            if {$sides ne ""} {
                append label ", [join $sides +] high"
            }
            set verdict [list apply {{session vdd clock inputs output input times label sides shift} {
                icdot::char::domino_setup_point $session $vdd $clock $inputs $output $input $times [expr {$shift * 1e-12}] $label $sides
            }} $session $vdd $clock $inputs $output $input $times $label $sides]
            set found [icdot::timing::search $verdict early $start $step $label]
            dict set shifts $i,$j [dict get $found boundary]
            lappend row [expr {-[dict get $found boundary] * 1e-3}]
        }
        lappend rows $row
    }
    return $rows
}

# Edge times of a setup transient, in s. CLK first evaluates for 1 ns
# with every input low but those of the side state, which grounds the
# foot as in use. The input rises as CLK reaches ground and stays high
# through the precharge, and CLK rises again through half swing at edge.
# The transient ends at end with CLK still high. The precharge leaves
# room for a slow input edge well before the clock, and the input must be
# fully low 1 ns before the end, so that a partial discharge has time to
# show on Z.
proc icdot::char::domino_setup_schedule {clock_slew data_slew} {
    set clock_ramp [ramp $clock_slew]
    set data_ramp [ramp $data_slew]
    set precharge [expr {0.1e-9 + 2 * $clock_ramp + 1e-9}]
    set low [expr {2e-9 + 2 * max($clock_ramp, $data_ramp) + $data_ramp}]
    set edge [expr {$precharge + $low}]
    set end [expr {$edge + $clock_ramp / 2 + $data_ramp + 1.5e-9}]
    return [dict create clock_ramp $clock_ramp data_ramp $data_ramp precharge $precharge edge $edge end $end]
}

# One setup point: the input falls through half swing shift s after
# CLK's rising half swing, the inputs in sides high throughout and the
# others low. Returns 1 when Z stays within the glitch bound of ground
# from the start of CLK's ramp to the end of the evaluation. An input edge
# outside the bench stops the run with an error that begins with label.
proc icdot::char::domino_setup_point {session vdd clock inputs output input times shift {label setup} {sides {}}} {
    set clock_ramp [dict get $times clock_ramp]
    set data_ramp [dict get $times data_ramp]
    set precharge [dict get $times precharge]
    set edge [dict get $times edge]
    set end [dict get $times end]
    set fall [expr {$edge + $shift - $data_ramp / 2}]
    if {$fall < $precharge + $data_ramp + 0.1e-9 || $fall + $data_ramp > $end - 1e-9} {
        icdot::fail icdot "$label: $input falling [format %.0f [expr {$shift * 1e12}]] ps from the clock edge is outside the bench"
    }
    drive $session $clock [pwl $vdd $clock_ramp 0 [list 0.1e-9 1 [expr {0.1e-9 + $clock_ramp + 1e-9}] 0 [expr {$edge - $clock_ramp / 2}] 1]]
    foreach other $inputs {
        if {$other eq $input} {
            drive $session $other [pwl $vdd $data_ramp 0 [list $precharge 1 $fall 0]]
        } else {
            drive $session $other [list 0 [expr {$other in $sides ? $vdd : 0}]]
        }
    }
    icdot::spice::tran $session [expr {min($clock_ramp, $data_ramp)}] $end
    set peak [measure $session zpeak "max v([string tolower $output]) from=[expr {$edge - $clock_ramp / 2}] to=$end"]
    return [setup_pass $vdd $peak]
}

# Z's highest level through the evaluation must stay at or below the
# glitch bound, a share of VDD.
proc icdot::char::setup_pass {vdd peak} {
    variable domino_timing
    number zpeak $peak
    return [expr {$peak <= [dict get $domino_timing setup_glitch] * $vdd}]
}

proc icdot::char::number {name value} {
    if {![string is double -strict $value] || !($value > -Inf && $value < Inf)} {
        icdot::fail icdot "$name is '$value', not a number"
    }
}

# Time from CLK's rising half swing to Z's rise through the risen share of
# VDD, for each state of high inputs (by default each input alone), in
# one transient of a cycle per state. The delays are keyed by the state's
# inputs joined with +. A delay that is not measured stops the run, as
# this transient is the reference that picks the slowest state.
proc icdot::char::domino_rise_delays {session vdd clock inputs output ramp {states {}}} {
    variable domino_timing
    if {[llength $states] == 0} {
        set states $inputs
    }
    set input_ramp [ramp 0.122474e-9]
    set phase [expr {$ramp + 2e-9}]
    set clock_edges {}
    set input_edges {}
    foreach input $inputs {
        dict set input_edges $input {}
    }
    set starts {}
    set start 0.2e-9
    foreach state $states {
        set rise [expr {$start + $phase}]
        foreach input $state {
            dict lappend input_edges $input [expr {$start + $ramp + 0.5e-9}] 1
            dict lappend input_edges $input [expr {$rise + $phase + $ramp + 0.1e-9}] 0
        }
        lappend clock_edges $rise 1 [expr {$rise + $phase}] 0
        lappend starts [join $state +] $rise
        set start [expr {$rise + $phase}]
    }
    set end [expr {$start + $ramp + 1e-9}]
    drive $session $clock [pwl $vdd $ramp 0 $clock_edges]
    foreach input $inputs {
        drive $session $input [pwl $vdd $input_ramp 0 [dict get $input_edges $input]]
    }
    icdot::spice::tran $session [expr {min($ramp, $input_ramp)}] $end
    set half [expr {$vdd / 2.0}]
    set risen [expr {[dict get $domino_timing risen] * $vdd}]
    set out [string tolower $output]
    set delays {}
    foreach {state rise} $starts {
        dict set delays $state [measure $session zrise \
            "trig v([string tolower $clock]) val=$half rise=1 td=$rise targ v($out) val=$risen rise=1 td=$rise"]
    }
    return $delays
}

# the input of the largest delay, the first of equals
proc icdot::char::slowest_input {delays} {
    set best ""
    dict for {input delay} $delays {
        number "delay of $input" $delay
        if {$best eq "" || $delay > [dict get $delays $best]} {
            set best $input
        }
    }
    if {$best eq ""} {
        icdot::fail icdot "no input delays to pick the slowest from"
    }
    return $best
}

# Start and step in ps of a width search: the ramp itself and 50 ps at
# the first slew, and at later slews the width found at the slew before,
# moved by half the change of ramp, with 10 ps steps. A width below the
# ramp is no pulse, so the search never starts there.
proc icdot::char::width_seed {previous kind ramp} {
    set shortest [expr {int(ceil($ramp * 1e12 - 1e-6))}]
    if {$previous eq ""} {
        return [list $shortest 50]
    }
    set predicted [expr {[dict get $previous $kind] + round(($ramp - [dict get $previous ramp]) * 1e12 / 2)}]
    return [list [expr {max($shortest, $predicted)}] 10]
}

# Shortest CLK high (kind high) or low (kind low) pulse in ps, 50% to 50%,
# at a CLK ramp, with the given inputs high throughout.
proc icdot::char::domino_width {session vdd clock inputs output kind high ramp seed} {
    lassign $seed start step
    set verdict [list apply {{session vdd clock inputs output kind high ramp width} {
        icdot::char::domino_pulse $session $vdd $clock $inputs $output $kind $high $ramp [expr {$width * 1e-12}]
    }} $session $vdd $clock $inputs $output $kind $high $ramp]
    set label "$kind pulse width of $clock at [format %.3g [expr {$ramp * 0.6e9}]] ns"
    return [dict get [icdot::timing::search $verdict late $start $step $label] boundary]
}

# One pulse of CLK, width s between its half-swing points, with the given
# inputs high from the start. A high pulse starts in precharge and passes
# when Z rises through the risen share of VDD no later than the start of
# CLK's falling ramp. A low pulse starts in evaluation and passes when X
# rises through the precharged share of VDD no later than the start of
# CLK's rising ramp. A pulse shorter than its ramp never reaches the rail
# and fails without a transient.
proc icdot::char::domino_pulse {session vdd clock inputs output kind high ramp width} {
    variable domino_timing
    if {$width < $ramp * (1 - 1e-9)} {
        return 0
    }
    set first 1e-9
    set second [expr {$first + $width}]
    set end [expr {$second + $ramp + 1e-9}]
    set level [expr {$kind eq "high" ? 0 : 1}]
    drive $session $clock [pwl $vdd $ramp $level [list $first [expr {1 - $level}] $second $level]]
    foreach input $inputs {
        drive $session $input [list 0 [expr {$input in $high ? $vdd : 0}]]
    }
    icdot::spice::tran $session $ramp $end
    if {$kind eq "high"} {
        set node v([string tolower $output])
        set share [dict get $domino_timing risen]
    } else {
        set node v(xdut.x)
        set share [dict get $domino_timing precharged]
    }
    set crossing [icdot::spice::measure $session crossing "when $node=[expr {$share * $vdd}] rise=1 td=$first" 1]
    return [width_pass $crossing $second]
}

# A crossing at or before the limit passes, and none at all fails.
proc icdot::char::width_pass {crossing limit} {
    if {$crossing eq ""} {
        return 0
    }
    number crossing $crossing
    return [expr {$crossing <= $limit}]
}

# Supply energy of CLK's rising and falling edge with every input low, so
# that Z stays low, each less the leakage of the state before it, in J.
proc icdot::char::domino_clock_energy {session vdd clock inputs output ramp} {
    set settle 2e-9
    set rise 1e-9
    set fall [expr {$rise + $ramp + $settle}]
    set end [expr {$fall + $ramp + $settle}]
    drive $session $clock [pwl $vdd $ramp 0 [list $rise 1 $fall 0]]
    foreach input $inputs {
        drive $session $input [list 0 0]
    }
    icdot::spice::tran $session $ramp $end
    settled $session $vdd $output $fall 0
    settled $session $vdd $output [expr {$end - 1e-12}] 0
    set result {}
    foreach from [list $rise $fall] to [list $fall $end] {
        set quiet [current $session [expr {$from - 0.3e-9}] [expr {$from - 0.05e-9}]]
        lappend result [energy $session $vdd $from $to $quiet]
    }
    return $result
}
