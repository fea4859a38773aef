# icdot::char

namespace eval icdot::char {
    variable slews {0.01 0.0230506 0.0531329 0.122474 0.282311 0.650743 1.5}
    variable recipes {
        icdot_clkinv_2 {
            kind inverter input A output Y function "(!A)"
            loads {0.0005 0.00152056 0.00462419 0.0140627 0.0427662 0.130057 0.395518}
        }
        icdot_dor4_1 {
            kind domino clock CLK inputs {A B C D} output Z function "(CLK&(A|B|C|D))"
            loads {0.0005 0.00131775 0.00347293 0.00915291 0.0241225 0.0635748 0.167551}
        }
        icdot_dao21_1 {
            kind domino clock CLK inputs {A1 A2 B1} output Z function "(CLK&((A1&A2)|B1))"
            loads {0.0005 0.00133063 0.00354116 0.00942397 0.0250797 0.0667436 0.177622}
        }
        icdot_dfxtp_1 {
            kind flop clock CLK data D storage s
            outputs {
                Q {function IQ loads {0.0005 0.00130672 0.00341504 0.00892501 0.023325 0.0609586 0.159312}}
                QN {function IQN loads {0.0005 0.00132485 0.00351048 0.00930174 0.0246469 0.0653071 0.173045}}
            }
            constraint_slews {0.01 0.5 1.5}
        }
    }
}

# one cell, or the merge of a corner
proc icdot::char {args} {
    set command icdot::char
    if {[lindex $args 0] eq "-merge"} {
        set options [options $command [lrange $args 1 end] [list -corner "" -root $::icdot::home]]
        set root [file normalize [dict get $options -root]]
        set corner [dict get $options -corner]
        check_kit $command $root
        char::check_corner $command $corner
        return [char::merge $root $corner]
    }
    set cell [lindex $args 0]
    set options [options $command [lrange $args 1 end] [list -corner "" -root $::icdot::home]]
    set root [file normalize [dict get $options -root]]
    check_cell $command $root $cell
    set corner [dict get $options -corner]
    char::check_corner $command $corner
    if {![dict exists $char::recipes $cell]} {
        fail $command "no characterisation recipe for $cell"
    }
    pdk $command
    spice::tools $command
    return [char::cell $root $cell $corner]
}

proc icdot::char::check_corner {command corner} {
    if {$corner ni {tt ss}} {
        icdot::fail $command "unknown corner '$corner' (expected tt or ss)"
    }
}

# ramp length of a 20-80% slew, as in the hd library
proc icdot::char::ramp {slew} {
    return [expr {$slew / 0.6}]
}

# PWL text of a signal from its list of {time value} edges, each edge a
# straight ramp of the given length starting at its time.
proc icdot::char::pwl {vdd ramp start edges} {
    set points [list 0 [expr {$start * $vdd}]]
    set level $start
    foreach {time value} $edges {
        lappend points [format %.6e $time] [expr {$level * $vdd}] \
            [format %.6e [expr {$time + $ramp}]] [expr {$value * $vdd}]
        set level $value
    }
    return $points
}

# The bench around the extracted cell: one PWL source per input, one
# supply source per rail, and the load on the output.
proc icdot::char::bench {path cell ports inputs outputs} {
    set pins [lmap port $ports {string tolower $port}]
    set lines [list "* $cell characterisation bench" "xdut $pins $cell" \
        "vvpwr vpwr 0 {vdd}" "vvgnd vgnd 0 0" "vvpb vpb 0 {vdd}" "vvnb vnb 0 0"]
    foreach output $outputs {
        set name [expr {[llength $outputs] == 1 ? "cload" : "c[string tolower $output]"}]
        lappend lines "$name [string tolower $output] 0 1f"
    }
    foreach input $inputs {
        lappend lines "v[string tolower $input] [string tolower $input] 0 pwl(0 0 1n 0)"
    }
    icdot::write_file $path [join $lines \n]\n
}

proc icdot::char::drive {session input points} {
    icdot::spice::send $session "alter v[string tolower $input] pwl = \[ [join $points] \]"
}

proc icdot::char::measure {session name spec} {
    icdot::spice::measure $session $name $spec
}

# Delay and output slew of an output edge that follows an input edge,
# both searched from the given time.
proc icdot::char::edge {session vdd input output inputsense outputsense from} {
    set half [expr {$vdd / 2.0}]
    set low [expr {0.2 * $vdd}]
    set high [expr {0.8 * $vdd}]
    set in [string tolower $input]
    set out [string tolower $output]
    set delay [measure $session delay "trig v($in) val=$half $inputsense=1 td=$from targ v($out) val=$half $outputsense=1 td=$from"]
    if {$outputsense eq "rise"} {
        set slew [measure $session slew "trig v($out) val=$low rise=1 td=$from targ v($out) val=$high rise=1 td=$from"]
    } else {
        set slew [measure $session slew "trig v($out) val=$high fall=1 td=$from targ v($out) val=$low fall=1 td=$from"]
    }
    return [list $delay $slew]
}

# Energy from the supplies between two times less their leakage over
# that time, in J. leakage is the supply current of the state before the
# edge. The n-well supply VPB counts, since a cell's wells sit on VPWR and
# the drain junctions to the well charge from it.
proc icdot::char::energy {session vdd from to leakage} {
    icdot::spice::send $session "let supply = i(vvpwr) + i(vvpb)"
    set charge [measure $session charge "integ supply from=$from to=$to"]
    return [expr {$vdd * (-$charge - $leakage * ($to - $from))}]
}

# Power drawn from every source: the supplies, the wells and the input
# drivers, whose gate leakage counts too.
proc icdot::char::power_expression {inputs} {
    set terms {}
    foreach source [concat {vpwr vpb} [lmap input $inputs {string tolower $input}]] {
        lappend terms "v($source)*i(v$source)"
    }
    return "-([join $terms +])"
}

# Leakage power of the DC operating point with the inputs held at the
# given values (pin -> 0 or 1), in W.
proc icdot::char::dc_power {session vdd drives} {
    dict for {pin value} $drives {
        drive $session $pin [list 0 [expr {$value * $vdd}]]
    }
    icdot::spice::send $session op
    icdot::spice::send $session "let leakage = [power_expression [dict keys $drives]]"
    return [icdot::spice::value [icdot::spice::send $session "print leakage"] leakage]
}

# mean leakage power over a window of the last transient, in W
proc icdot::char::power {session inputs from to} {
    icdot::spice::send $session "let leakage = [power_expression $inputs]"
    return [measure $session leakage "avg leakage from=$from to=$to"]
}

# Supply current in a quiet state, VPWR and VPB, read halfway through a
# window because a short window may hold no time point at the larger
# time steps
proc icdot::char::current {session from to} {
    icdot::spice::send $session "let supply = i(vvpwr) + i(vvpb)"
    return [expr {-[measure $session current "find supply at=[expr {($from + $to) / 2}]"]}]
}

# The output must sit at its rail before an edge, or the settling time
# was too short for the point and the figures would be wrong.
proc icdot::char::settled {session vdd output time value} {
    set level [measure $session settled "find v([string tolower $output]) at=$time"]
    if {abs($level - $value * $vdd) > 0.02 * $vdd} {
        icdot::fail icdot "$output is at $level V at [format %.3g $time] s, not settled to $value"
    }
}

# Input capacitance by charge over swing on one rising and one falling
# ramp of 0.1225 ns, with the cell held in a quiet state.
proc icdot::char::capacitance {session vdd input settle} {
    set ramp [ramp 0.122474e-9]
    set rise 1e-9
    set fall [expr {$rise + $settle}]
    drive $session $input [pwl $vdd $ramp 0 [list $rise 1 $fall 0]]
    icdot::spice::send $session "tran 1p [expr {$fall + $settle}]"
    set in [string tolower $input]
    set up [measure $session qup "integ i(v$in) from=$rise to=[expr {$fall - 0.1e-9}]"]
    set down [measure $session qdown "integ i(v$in) from=$fall to=[expr {$fall + $settle - 0.1e-9}]"]
    return [list [expr {-$up / $vdd * 1e12}] [expr {$down / $vdd * 1e12}]]
}

proc icdot::char::cell {root cell corner} {
    variable recipes
    set recipe [dict get $recipes $cell]
    set values [icdot::spice::corner $corner]
    set vdd [dict get $values vdd]
    set netlist [file join $root build extracted $cell.spice]
    if {![file exists $netlist]} {
        icdot::fail icdot::char "no extracted netlist $netlist (icdot::build $cell)"
    }
    set ports [icdot::subckt_ports $netlist $cell]
    set dir [file join $root build char $cell $corner]
    file delete -force $dir
    file mkdir $dir
    set started [clock milliseconds]

    switch [dict get $recipe kind] {
        inverter {
            set inputs [list [dict get $recipe input]]
            set outputs [list [dict get $recipe output]]
        }
        domino {
            set inputs [concat [list [dict get $recipe clock]] [dict get $recipe inputs]]
            set outputs [list [dict get $recipe output]]
        }
        flop {
            set inputs [list [dict get $recipe clock] [dict get $recipe data]]
            set outputs [dict keys [dict get $recipe outputs]]
        }
    }
    bench [file join $dir bench.spice] $cell $ports $inputs $outputs
    set session [icdot::spice::start $dir [icdot::spice::deck "$cell $corner" $corner [list $netlist [file join $dir bench.spice]]]]
    puts "$cell $corner: characterising in $dir"

    try {
        set measured [[dict get $recipe kind] $session $vdd $recipe]
        set transients [icdot::spice::transients $session]
        set cpu [icdot::spice::cpu $session]
    } finally {
        icdot::spice::stop $session
    }

    # flip-flop constraints in a session of their own on the timing bench
    if {[dict get $recipe kind] eq "flop"} {
        set bench [file join $dir timing.spice]
        icdot::write_file $bench [icdot::timing::bench $cell $ports $recipe]
        set session [icdot::spice::start [file join $dir constraints] [icdot::spice::deck "$cell $corner constraints" $corner [list $netlist $bench]]]
        try {
            dict set measured constraints [constraints $session $vdd $recipe]
            incr transients [icdot::spice::transients $session]
            set cpu [expr {$cpu + [icdot::spice::cpu $session]}]
        } finally {
            icdot::spice::stop $session
        }
    }

    set area [icdot::lef_area [file join $root build lef $cell.lef]]
    set described [dict create name $cell area $area slews $::icdot::char::slews]
    if {[dict exists $recipe loads]} {
        dict set described loads [dict get $recipe loads]
    }
    if {[dict get $recipe kind] eq "domino"} {
        dict set described dont_use 1
    }
    if {[dict get $recipe kind] ne "flop"} {
        dict set described function [dict get $recipe function]
        dict set described output [lindex $outputs 0]
    }
    set group [icdot::liberty::cell [dict merge $measured $described]]
    set path [file join $root build lib $corner $cell.lib]
    icdot::replace_file $path [icdot::liberty::merge $corner [list $group]]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    puts [format "%s %s: %d transients, %.1f s, %.1f s of ngspice CPU, wrote %s" $cell $corner $transients $seconds $cpu $path]
    return [dict create transients $transients seconds $seconds cpu $cpu path $path]
}

# A cell of the configuration without a recipe is left out with a line
# that says so; signoff's liberty check then fails it by name. Every cell
# file is parsed before the merged file is written.
proc icdot::char::merge {root corner} {
    variable recipes
    set groups {}
    foreach cell [icdot::cells $root] {
        if {![dict exists $recipes $cell]} {
            puts "$cell has no characterisation recipe yet and is left out of the $corner library"
            continue
        }
        set path [file join $root build lib $corner $cell.lib]
        if {![file exists $path]} {
            icdot::fail icdot::char "no characterised $cell at $corner ($path)"
        }
        lappend groups [icdot::liberty::group icdot::char $path [icdot::read_file $path] $cell]
    }
    set path [file join $root build lib icdot__[icdot::liberty::corner_name $corner].lib]
    icdot::replace_file $path [icdot::liberty::merge $corner $groups]
    puts "merged [llength $groups] cells into $path"
    return $path
}

# Truth of a Liberty function for an assignment of pin names to 0 or 1.
proc icdot::char::evaluate {function assignment} {
    set text [string map {& " && " | " || " ! " !"} $function]
    foreach name [lsort -decreasing -command {apply {{a b} {expr {[string length $a] - [string length $b]}}}} [dict keys $assignment]] {
        regsub -all "\\m$name\\M" $text [dict get $assignment $name] text
    }
    if {[regexp {[A-Za-z_]} $text]} {
        icdot::fail icdot "function $function has a pin without a value: $text"
    }
    return [expr $text]
}

# Every set of inputs, as a list of the high ones, for which test
# returns 1, in rising order of the set's binary code with the first
# input as its highest bit.
proc icdot::char::every {inputs test} {
    set found {}
    set count [llength $inputs]
    for {set code 0} {$code < (1 << $count)} {incr code} {
        set high {}
        for {set bit 0} {$bit < $count} {incr bit} {
            if {$code & (1 << ($count - 1 - $bit))} {
                lappend high [lindex $inputs $bit]
            }
        }
        if {[{*}$test $high]} {
            lappend found $high
        }
    }
    return $found
}

# Sets of inputs, as lists of the high ones, for which test returns 1
# and returns 0 once any one of them is low, in the order of every.
proc icdot::char::minimal {inputs test} {
    set found {}
    foreach high [every $inputs $test] {
        set needed 1
        foreach input $high {
            if {[{*}$test [lsearch -all -inline -not -exact $high $input]]} {
                set needed 0
                break
            }
        }
        if {$needed} {
            lappend found $high
        }
    }
    return $found
}

# Side states of a domino gate from its recipe, as a dict. Under
# evaluates are the minimal sets of high inputs that make the function
# true, one of which is slowest for the rise of Z as CLK rises. Under
# clock are those and all inputs high, which is slowest for the fall
# through precharge. Under inputs, each input's side states are every
# set of the other inputs with which that input alone decides the
# function.
proc icdot::char::domino_states {recipe} {
    set clock [dict get $recipe clock]
    set inputs [dict get $recipe inputs]
    set function [dict get $recipe function]
    set evaluates [minimal $inputs [list apply {{function clock inputs high} {
        icdot::char::evaluate $function [icdot::char::assignment $inputs $high [dict create $clock 1]]
    }} $function $clock $inputs]]
    if {[llength $evaluates] == 0} {
        icdot::fail icdot "$function is never true"
    }
    set sensitising {}
    foreach input $inputs {
        set others [lsearch -all -inline -not -exact $inputs $input]
        set sides [every $others [list apply {{function clock inputs input high} {
            expr {[icdot::char::evaluate $function [icdot::char::assignment $inputs [concat $high [list $input]] [dict create $clock 1]]]
                && ![icdot::char::evaluate $function [icdot::char::assignment $inputs $high [dict create $clock 1]]]}
        }} $function $clock $inputs $input]]
        if {[llength $sides] == 0} {
            icdot::fail icdot "input $input of $function is never sensitised"
        }
        dict set sensitising $input $sides
    }
    set states $evaluates
    if {$inputs ni $states} {
        lappend states $inputs
    }
    return [dict create evaluates $evaluates clock $states inputs $sensitising]
}

proc icdot::char::assignment {inputs high extra} {
    set values $extra
    foreach input $inputs {
        dict set values $input [expr {$input in $high}]
    }
    return $values
}

proc icdot::char::inverter {session vdd recipe} {
    variable slews
    set input [dict get $recipe input]
    set output [dict get $recipe output]
    set loads [dict get $recipe loads]

    # leakage in both states
    set leakage [dict create "!$input" [expr {[dc_power $session $vdd [dict create $input 0]] * 1e9}] \
        $input [expr {[dc_power $session $vdd [dict create $input 1]] * 1e9}]]
    set low [expr {[dict get $leakage "!$input"] * 1e-9 / $vdd}]
    set high [expr {[dict get $leakage $input] * 1e-9 / $vdd}]

    # input capacitance
    icdot::spice::send $session "alter cload capacitance = [lindex $loads 0]p"
    set inputs [dict create $input [capacitance $session $vdd $input 3e-9]]

    # delay, slew and energy tables
    foreach kind {cell_rise rise_transition cell_fall fall_transition rise_power fall_power} {
        set table($kind) {}
    }
    foreach slew $slews {
        foreach kind [array names table] {
            set row($kind) {}
        }
        set ramp [ramp [expr {$slew * 1e-9}]]
        foreach load $loads {
            set settle [expr {1.5e-9 + $load * 25e-9}]
            set rise 0.5e-9
            set fall [expr {$rise + $ramp + $settle}]
            set end [expr {$fall + $ramp + $settle}]
            icdot::spice::send $session "alter cload capacitance = ${load}p"
            drive $session $input [pwl $vdd $ramp 0 [list $rise 1 $fall 0]]
            icdot::spice::tran $session $ramp $end
            settled $session $vdd $output $fall 0
            settled $session $vdd $output [expr {$end - 1e-12}] 1
            lassign [edge $session $vdd $input $output rise fall $rise] delay slew_out
            lappend row(cell_fall) [expr {$delay * 1e9}]
            lappend row(fall_transition) [expr {$slew_out * 1e9}]
            lappend row(fall_power) [expr {[energy $session $vdd $rise $fall $low] * 1e12}]
            lassign [edge $session $vdd $input $output fall rise $fall] delay slew_out
            lappend row(cell_rise) [expr {$delay * 1e9}]
            lappend row(rise_transition) [expr {$slew_out * 1e9}]
            set charged [expr {$load * 1e-12 * $vdd * $vdd}]
            lappend row(rise_power) [expr {([energy $session $vdd $fall $end $high] - $charged) * 1e12}]
        }
        foreach kind [array names table] {
            lappend table($kind) $row($kind)
        }
    }
    set arc [dict create pin $input sense negative_unate tables [array get table]]
    return [dict create inputs $inputs leakage $leakage arcs [list $arc]]
}

# Footed domino gate. Every table point is one transient of cycles, each
# a precharge half with CLK low and an evaluation half with CLK high:
# first one cycle per CLK side state, in which the gate evaluates true as
# CLK rises, then one cycle per input and side state, in which that input
# rises during evaluation. Side state inputs rise in precharge and reach
# their rail 0.5 ns before CLK's ramp starts, at every slew, and fall once
# CLK is fully low. The side states come from icdot::char::domino_states.
# A table holds the slowest side state at each point. The timing checks
# and the energy of CLK alone follow (see icdot::char::domino_timing).
proc icdot::char::domino {session vdd recipe} {
    variable slews
    set clock [dict get $recipe clock]
    set inputs [dict get $recipe inputs]
    set output [dict get $recipe output]
    set loads [dict get $recipe loads]

    # side states
    set states [domino_states $recipe]
    set evaluates [dict get $states clock]
    set sensitising [dict get $states inputs]
    puts "  CLK side states: [join [lmap high $evaluates {join $high +}] {, }]"
    foreach input $inputs {
        puts "  $input side states: [join [lmap high [dict get $sensitising $input] {expr {$high eq "" ? "none high" : [join $high +]}}] {, }]"
    }

    # Leakage in every state. Precharge states come from the DC operating
    # point, since a transient would still see the foot charging through a
    # subthreshold pull-down hundreds of ns later. An evaluation state with
    # the function false has a second DC solution with X low, so it is
    # reached legally instead: precharge with the inputs set, then CLK
    # rises, and the power is read in two late windows that must agree.
    # The node between two stacked nfets charges from X through the upper
    # one in its subthreshold region for microseconds, so the windows lie
    # tens of microseconds into the state.
    variable domino_settling
    set leakage {}
    set names [concat [list $clock] $inputs]
    for {set code 0} {$code < (1 << [llength $names])} {incr code} {
        set when {}
        set drives {}
        set bit [llength $names]
        foreach name $names {
            set value [expr {($code >> [incr bit -1]) & 1}]
            lappend when [expr {$value ? $name : "!$name"}]
            dict set drives $name $value
        }
        if {![dict get $drives $clock]} {
            set power [dc_power $session $vdd $drives]
        } else {
            drive $session $clock [pwl $vdd 1e-11 0 {2e-9 1}]
            foreach input $inputs {
                drive $session $input [pwl $vdd 1e-11 0 [list 0.5e-9 [dict get $drives $input]]]
            }
            set end [dict get $domino_settling end]
            icdot::spice::send $session [format "tran 1n %g 0 %g" $end [dict get $domino_settling step]]
            set expected [evaluate [dict get $recipe function] $drives]
            settled $session $vdd $output [expr {$end - 1e-12}] $expected
            set figures {}
            foreach window {early late} {
                lassign [dict get $domino_settling $window] from to
                lappend figures [expr {[power $session $names $from $to] * 1e9}]
            }
            set power [expr {[steady [join $when &] {*}$figures $domino_settling] * 1e-9}]
        }
        dict set leakage [join $when &] [expr {$power * 1e9}]
    }

    # input capacitance, in precharge with the other inputs low
    icdot::spice::send $session "alter cload capacitance = [lindex $loads 0]p"
    set capacitances {}
    foreach input $names {
        foreach other $names {
            drive $session $other [pwl $vdd 1e-11 0 {}]
        }
        dict set capacitances $input [capacitance $session $vdd $input 3e-9]
    }

    # tables
    set clock_tables {}
    set input_tables {}
    foreach slew $slews {
        set ramp [ramp [expr {$slew * 1e-9}]]
        foreach load $loads {
            set point [domino_point $session $vdd $clock $inputs $output $evaluates $sensitising $ramp $load]
            dict lappend clock_tables points [dict get $point clock]
            foreach input $inputs {
                dict lappend input_tables $input [dict get $point $input]
            }
        }
    }

    # arcs: CLK both edges, each input rising
    set count [llength $loads]
    set tables {}
    foreach kind {cell_rise rise_transition rise_power cell_fall fall_transition fall_power} index {0 1 2 3 4 5} {
        dict set tables $kind [rows [lmap values [dict get $clock_tables points] {lindex $values $index}] $count]
    }
    set arcs [list [dict create pin $clock sense positive_unate tables $tables]]
    foreach input $inputs {
        set tables {}
        foreach kind {cell_rise rise_transition rise_power} index {0 1 2} {
            dict set tables $kind [rows [lmap values [dict get $input_tables $input] {lindex $values $index}] $count]
        }
        lappend arcs [dict create pin $input sense positive_unate tables $tables]
    }

    # setup of falling inputs, pulse widths and clock energy
    set timing [domino_timing $session $vdd $recipe]
    return [dict merge [dict create inputs $capacitances leakage $leakage arcs $arcs] $timing]
}

# Windows of a domino evaluation state's leakage, in s, and how far
# apart their figures may be
namespace eval icdot::char {
    variable domino_settling {
        end 100e-6 step 1e-6 early {40e-6 50e-6} late {90e-6 100e-6} tolerance 0.01
    }
}

proc icdot::char::rows {values count} {
    set rows {}
    for {set start 0} {$start < [llength $values]} {incr start $count} {
        lappend rows [lrange $values $start [expr {$start + $count - 1}]]
    }
    return $rows
}

# One table point of a domino gate. Returns, for CLK, the slowest rise
# delay, its slew and energy, and the slowest fall delay, its slew and
# energy over the side states, and for each input its slowest rise delay
# over its side states with that delay's slew and energy, delays and
# slews in ns and energies in pJ.
proc icdot::char::domino_point {session vdd clock inputs output evaluates sensitising ramp load} {
    set settle [expr {2e-9 + $load * 60e-9}]
    set half [expr {3 * $ramp + $settle + 0.8e-9}]
    icdot::spice::send $session "alter cload capacitance = ${load}p"

    # the cycles
    set cycles {}
    foreach high $evaluates {
        lappend cycles [list clock $high {}]
    }
    foreach input $inputs {
        foreach sides [dict get $sensitising $input] {
            lappend cycles [list input $sides $input]
        }
    }
    set clock_edges {}
    set input_edges {}
    foreach input $inputs {
        dict set input_edges $input {}
    }
    set start 0.2e-9
    set times {}
    set previous {}
    foreach cycle $cycles {
        lassign $cycle kind sides late
        foreach input $previous {
            dict lappend input_edges $input [expr {$start + $ramp + $settle}] 0
        }
        foreach input $sides {
            dict lappend input_edges $input [expr {$start + 2 * $ramp + $settle + 0.3e-9}] 1
        }
        set rise [expr {$start + $half}]
        dict lappend clock_edges $rise 1
        set late_time ""
        if {$late ne ""} {
            set late_time [expr {$rise + $ramp + 0.2e-9}]
            dict lappend input_edges $late $late_time 1
        }
        set fall [expr {$start + 2 * $half}]
        dict lappend clock_edges $fall 0
        lappend times [list $kind $late $start $rise $late_time $fall]
        set previous [concat $sides [expr {$late eq "" ? {} : [list $late]}]]
        set start $fall
    }
    set end [expr {$start + $ramp + $settle + 0.2e-9}]
    foreach input $previous {
        dict lappend input_edges $input [expr {$start + $ramp + $settle}] 0
    }

    # drive and run
    drive $session $clock [pwl $vdd $ramp 0 [flatten $clock_edges]]
    foreach input $inputs {
        drive $session $input [pwl $vdd $ramp 0 [dict get $input_edges $input]]
    }
    icdot::spice::tran $session $ramp $end

    # measure each cycle
    set charged [expr {$load * 1e-12 * $vdd * $vdd}]
    set clock_rise {}
    set clock_fall {}
    set rises {}
    set result {}
    foreach entry $times {
        lassign $entry kind late start rise late_time fall
        settled $session $vdd $output $rise 0
        settled $session $vdd $output [expr {$fall + $ramp + $settle}] 0
        set quiet [current $session [expr {$rise - 0.3e-9}] [expr {$rise - 0.05e-9}]]
        set after [current $session [expr {$fall - 0.3e-9}] [expr {$fall - 0.05e-9}]]
        set fallen [expr {$fall + $ramp + $settle}]
        lassign [edge $session $vdd $clock $output fall fall $fall] fall_delay fall_slew
        set fall_energy [energy $session $vdd $fall $fallen $after]
        if {$kind eq "clock"} {
            lassign [edge $session $vdd $clock $output rise rise $rise] delay slew
            set energy [expr {[energy $session $vdd $rise $fall $quiet] - $charged}]
            lappend clock_rise [list [expr {$delay * 1e9}] [expr {$slew * 1e9}] [expr {$energy * 1e12}]]
            lappend clock_fall [list [expr {$fall_delay * 1e9}] [expr {$fall_slew * 1e9}] [expr {$fall_energy * 1e12}]]
        } else {
            set before [current $session [expr {$late_time - 0.15e-9}] [expr {$late_time - 0.02e-9}]]
            lassign [edge $session $vdd $late $output rise rise $late_time] delay slew
            set energy [expr {[energy $session $vdd $late_time $fall $before] - $charged}]
            dict lappend rises $late [list [expr {$delay * 1e9}] [expr {$slew * 1e9}] [expr {$energy * 1e12}]]
        }
    }
    dict for {input entries} $rises {
        dict set result $input [slowest $entries]
    }
    dict set result clock [concat [slowest $clock_rise] [slowest $clock_fall]]
    return $result
}

# the entry with the largest delay, the first of equals
proc icdot::char::slowest {entries} {
    set best [lindex $entries 0]
    foreach entry [lrange $entries 1 end] {
        if {[lindex $entry 0] > [lindex $best 0]} {
            set best $entry
        }
    }
    return $best
}

proc icdot::char::flatten {edges} {
    set flat {}
    foreach {time value} $edges {
        lappend flat $time $value
    }
    return $flat
}

# Rising-edge flip-flop with outputs Q and QN. Clock-to-output tables
# load one output at a time, with the other at the smallest load. Each
# table point is one transient of three rising edges: the first captures
# 0, the second captures 1 and the third 0 again, D moving well before
# each edge with a 0.1225 ns slew. The DC start of a flip-flop is close to
# metastable, so the first edge comes after 1 ns of CLK low, in which the
# master settles to D.
proc icdot::char::flop {session vdd recipe} {
    variable slews
    set clock [dict get $recipe clock]
    set data [dict get $recipe data]
    set outputs [dict get $recipe outputs]
    set names [dict keys $outputs]

    # leakage in every state of CLK, D and the stored Q
    set leakage [flop_leakage $session $vdd $clock $data [lindex $names 0]]

    # input capacitance, D with CLK low and CLK with D low
    set smallest {}
    foreach name $names {
        dict set smallest $name [lindex [dict get $outputs $name loads] 0]
        icdot::spice::send $session "alter c[string tolower $name] capacitance = [dict get $smallest $name]p"
    }
    set capacitances {}
    foreach pin [list $clock $data] other [list $data $clock] {
        drive $session $other [list 0 0]
        dict set capacitances $pin [capacitance $session $vdd $pin 3e-9]
    }

    # clock-to-output tables, one output loaded at a time
    set data_ramp [ramp 0.122474e-9]
    set arcs {}
    foreach name $names {
        set loads [dict get $outputs $name loads]
        foreach kind {cell_rise rise_transition rise_power cell_fall fall_transition fall_power} {
            set table($kind) {}
        }
        foreach slew $slews {
            foreach kind [array names table] {
                set row($kind) {}
            }
            set ramp [ramp [expr {$slew * 1e-9}]]
            foreach load $loads {
                set values [dict replace $smallest $name $load]
                dict for {other value} $values {
                    icdot::spice::send $session "alter c[string tolower $other] capacitance = ${value}p"
                }
                set settle [expr {1.5e-9 + $load * 25e-9}]
                set c0 1e-9
                set f0 [expr {$c0 + $ramp + $settle}]
                set c1 [expr {$f0 + $ramp + $settle + $data_ramp}]
                set f1 [expr {$c1 + $ramp + $settle}]
                set c2 [expr {$f1 + $ramp + $settle}]
                set end [expr {$c2 + $ramp + $settle}]
                drive $session $clock [pwl $vdd $ramp 0 [list $c0 1 $f0 0 $c1 1 $f1 0 $c2 1]]
                drive $session $data [pwl $vdd $data_ramp 0 [list [expr {$f0 + $ramp + 0.1e-9}] 1 [expr {$f1 + $ramp + 0.1e-9}] 0]]
                icdot::spice::tran $session $ramp $end

                # the output moves to the value it stores
                set stored [expr {[dict get $outputs $name function] eq "IQ" ? 1 : 0}]
                settled $session $vdd $name $c1 [expr {1 - $stored}]
                settled $session $vdd $name $c2 $stored
                settled $session $vdd $name [expr {$end - 1e-12}] [expr {1 - $stored}]
                set first [expr {$stored ? "rise" : "fall"}]
                set second [expr {$stored ? "fall" : "rise"}]
                foreach edge [list $first $second] at [list $c1 $c2] until [list $f1 $end] captured {1 0} {
                    set quiet [current $session [expr {$at - 0.3e-9}] [expr {$at - 0.05e-9}]]
                    lassign [edge $session $vdd $clock $name rise $edge $at] delay slew_out
                    set energy [energy $session $vdd $at $until $quiet]
                    lappend row(cell_$edge) [expr {$delay * 1e9}]
                    lappend row(${edge}_transition) [expr {$slew_out * 1e9}]
                    lappend row(${edge}_power) [expr {[split_energy $vdd $energy $outputs $values $captured] * 1e12}]
                }
            }
            foreach kind [array names table] {
                lappend table($kind) $row($kind)
            }
        }
        lappend arcs [dict create name $name function [dict get $outputs $name function] loads $loads arcs [list \
            [dict create pin $clock sense non_unate type rising_edge tables [array get table]]]]
        array unset table
    }

    # energy of CLK and D edges that leave Q alone
    dict for {name value} $smallest {
        icdot::spice::send $session "alter c[string tolower $name] capacitance = ${value}p"
    }
    set first [lindex $names 0]
    set follows [expr {[dict get $outputs $first function] eq "IQ"}]
    set before [icdot::spice::transients $session]
    set pin_power [flop_pin_energy $session $vdd $clock $data $first $follows]
    puts "energy of $clock and $data edges: [expr {[icdot::spice::transients $session] - $before}] transients"
    return [dict create inputs $capacitances leakage $leakage outputs $arcs ff [list $clock $data] clocks [list $clock] \
        pin_power $pin_power]
}

# Edges of the pin energy transient: pin, value, and the table that the
# edge's energy goes to, or empty. The first rising edge of CLK captures
# D = 0. Measured CLK edges have D equal to the stored value, 0 and then
# 1, and measured D edges come with CLK low, while the master follows D
# and the slave holds Q, and with CLK high, while the master is closed.
namespace eval icdot::char {
    variable pin_edges {
        {clock 1 {}}
        {clock 0 {}}
        {clock 1 {clock rise_power}}
        {clock 0 {clock fall_power}}
        {data 1 {data rise_power}}
        {data 0 {data fall_power}}
        {clock 1 {}}
        {data 1 {data rise_power}}
        {clock 0 {}}
        {clock 1 {}}
        {clock 0 {clock fall_power}}
        {clock 1 {clock rise_power}}
        {data 0 {data fall_power}}
    }
}

# Internal energy of CLK and D edges that do not switch the outputs, in
# pJ, as pin -> rise_power and fall_power, one value per slew. Each slew
# is one transient of the edges above, both inputs with ramps of that
# slew, each edge 1.5 ns after the end of the one before. An edge's
# energy is that of icdot::char::energy from the start of its ramp to
# the next edge, less the leakage read just before it, and a table
# value is the mean of the edge's two cases. output follows the stored
# value when follows is 1, and is its complement otherwise, and it must
# sit at its rail before and after each measured edge.
proc icdot::char::flop_pin_energy {session vdd clock data output follows} {
    variable slews
    variable pin_edges
    set pins [dict create clock $clock data $data]
    set collected {}
    foreach slew $slews {
        set ramp [ramp [expr {$slew * 1e-9}]]
        set slot [expr {$ramp + 1.5e-9}]

        # drive and run
        set edges [dict create clock {} data {}]
        set time 1e-9
        foreach edge $pin_edges {
            dict lappend edges [lindex $edge 0] $time [lindex $edge 1]
            set time [expr {$time + $slot}]
        }
        foreach role {clock data} {
            drive $session [dict get $pins $role] [pwl $vdd $ramp 0 [dict get $edges $role]]
        }
        icdot::spice::tran $session $ramp $time

        # measure each marked edge
        set time 1e-9
        set captured 0
        foreach edge $pin_edges {
            lassign $edge role value table
            set next [expr {$time + $slot}]
            if {$table ne ""} {
                set level [expr {$follows ? $captured : 1 - $captured}]
                settled $session $vdd $output [expr {$time - 0.05e-9}] $level
                settled $session $vdd $output [expr {$next - 0.05e-9}] $level
                set quiet [current $session [expr {$time - 0.3e-9}] [expr {$time - 0.05e-9}]]
                set energy [expr {[energy $session $vdd $time $next $quiet] * 1e12}]
                set pairs [expr {[dict exists $collected {*}$table] ? [dict get $collected {*}$table] : {}}]
                dict set collected {*}$table [concat $pairs [list $slew $energy]]
            }
            if {$role eq "clock" && $value == 1} {
                set captured [data_at $edges $time]
            }
            set time $next
        }
    }
    set result {}
    dict for {role tables} $collected {
        dict set result [dict get $pins $role] [pin_rows "[dict get $pins $role] energy" $tables $slews]
    }
    return $result
}

# D's value before a time of the pin energy transient
proc icdot::char::data_at {edges time} {
    set value 0
    foreach {at level} [dict get $edges data] {
        if {$at < $time} {
            set value $level
        }
    }
    return $value
}

# Table rows of one pin's edge energies: tables maps rise_power and
# fall_power to a flat list of slew and energy pairs, two energies per
# slew. Each row value is the mean of a slew's two. A slew with another
# count, an energy that is not a number or a table that is missing stops
# the run with a line that names the pin.
proc icdot::char::pin_rows {label tables slews} {
    set rows {}
    foreach kind {rise_power fall_power} {
        if {![dict exists $tables $kind]} {
            icdot::fail icdot "$label: no $kind"
        }
        set row {}
        foreach slew $slews {
            set values {}
            foreach {at value} [dict get $tables $kind] {
                if {$at == $slew} {
                    lappend values $value
                }
            }
            if {[llength $values] != 2} {
                icdot::fail icdot "$label: $kind at $slew ns has [llength $values] values, not 2"
            }
            foreach value $values {
                if {![string is double -strict $value] || !($value > -Inf && $value < Inf)} {
                    icdot::fail icdot "$label: $kind at $slew ns is '$value', not a number"
                }
            }
            lappend row [expr {([lindex $values 0] + [lindex $values 1]) / 2.0}]
        }
        dict set rows $kind $row
    }
    return $rows
}

# Internal energy of a clock event that captures a new value, in J, per
# output. energy is the event's supply energy less leakage. The loads of
# the outputs that rise (pF, by output) are charged from the supply and
# left out, as for any output, and every output switches in the event,
# so the rest is split evenly between them and a tool that adds the
# outputs' energies counts the event once.
proc icdot::char::split_energy {vdd energy outputs loads captured} {
    set internal $energy
    dict for {name facts} $outputs {
        if {([dict get $facts function] eq "IQ") == $captured} {
            set internal [expr {$internal - [dict get $loads $name] * 1e-12 * $vdd * $vdd}]
        }
    }
    return [expr {$internal / [dict size $outputs]}]
}

# Setup and hold tables of the flip-flop over CLK slew (index_1) and D
# slew (index_2), and its minimum pulse widths over CLK slew, on the
# timing bench with 5 fF on each output. Each
# search after the first of a table is seeded from its neighbours (see
# icdot::char::seed), and the setup and hold searches of a point share
# its clock-to-Q.
proc icdot::char::constraints {session vdd recipe} {
    set slews [dict get $recipe constraint_slews]
    set storage [dict get $recipe storage]
    set references {}
    set result {}
    foreach kind {setup hold} {
        foreach edge {rise fall} {
            set rows {}
            set shifts {}
            for {set i 0} {$i < [llength $slews]} {incr i} {
                set clock_slew [lindex $slews $i]
                set row {}
                for {set j 0} {$j < [llength $slews]} {incr j} {
                    set data_slew [lindex $slews $j]
                    set times [icdot::timing::schedule [expr {$clock_slew * 1e-9}] [expr {$data_slew * 1e-9}]]
                    set point [list $clock_slew $data_slew]
                    set cache [expr {[dict exists $references $point] ? [dict get $references $point] : {}}]
                    set found [icdot::timing::constraint $session $vdd $times $kind $edge 5e-15 \
                        [seed $shifts $i $j $times] cache $storage]
                    dict set references $point $cache
                    dict set shifts $i,$j [dict get $found shift]
                    lappend row [expr {[dict get $found value] * 1e9}]
                }
                lappend rows $row
            }
            dict set tables($kind) ${edge}_constraint $rows
        }
        lappend result [dict create pin [dict get $recipe data] related [dict get $recipe clock] \
            type ${kind}_rising index_1 $slews index_2 $slews tables $tables($kind)]
    }

    # Minimum pulse widths of the clock, high and low, over CLK slew. A
    # high pulse follows the D edge of the setup reference, so it takes
    # that clock-to-Q from the cache where the D slew is 0.01 ns.
    set clock [dict get $recipe clock]
    set before [icdot::spice::transients $session]
    set widths {}
    foreach kind {high low} table {rise_constraint fall_constraint} {
        set row {}
        foreach clock_slew $slews {
            set point [list $clock_slew 0.01]
            set cache [expr {$kind eq "high" && [dict exists $references $point] ? [dict get $references $point] : {}}]
            set found [icdot::timing::pulse_width $session $vdd [expr {$clock_slew * 1e-9}] $kind 5e-15 $cache]
            lappend row [expr {[dict get $found value] * 1e9}]
        }
        dict set widths $table $row
    }
    puts "minimum pulse widths of $clock: [expr {[icdot::spice::transients $session] - $before}] transients"
    lappend result [dict create pin $clock related $clock type min_pulse_width index_1 $slews tables $widths]
    return $result
}

# Start and step in ps of the search for table point i,j from the
# shifts found so far (a dict i,j -> ps), or empty for the first point.
# With a point to the left and a row above, the prediction is the left
# point plus the step between the same columns one row up, close enough
# for 10 ps steps. With one neighbour alone it is that neighbour, and
# the step a tenth of the point's two ramps.
proc icdot::char::seed {shifts i j times} {
    set left [expr {$j > 0 ? [dict get $shifts $i,[expr {$j - 1}]] : ""}]
    set above [expr {$i > 0 ? [dict get $shifts [expr {$i - 1}],$j] : ""}]
    if {$left ne "" && $above ne ""} {
        return [list [expr {$left + $above - [dict get $shifts [expr {$i - 1}],[expr {$j - 1}]]}] 10]
    }
    if {$left eq "" && $above eq ""} {
        return {}
    }
    set step [expr {max(10, round(1e12 * ([dict get $times clock_ramp] + [dict get $times data_ramp]) / 10))}]
    return [list [expr {$left ne "" ? $left : $above}] $step]
}

# Settled leakage of a flip-flop. Each state runs to 2 us with a maximum
# step of 20 ns, and the mean power of the window that ends at 1 us must
# agree within 1% with that of the window that ends at 2 us. The windows
# of icdot_dfxtp_1 agree within 1e-6, so the tolerance stops only a state
# that is still moving.
namespace eval icdot::char {
    variable settling {
        end 2e-6 step 20e-9 early {0.8e-6 1e-6} late {1.8e-6 2e-6} tolerance 0.01
    }
}

# Leakage in nW in every state of CLK, D and the stored Q, keyed by the
# Liberty when string, with the stored Q outermost and D innermost.
proc icdot::char::flop_leakage {session vdd clock data output} {
    set leakage {}
    foreach stored {0 1} {
        foreach level {0 1} {
            foreach value {0 1} {
                dict set leakage {*}[state_leakage $session $vdd $clock $data $output $stored $level $value]
            }
        }
    }
    return $leakage
}

# One state as its when string and its leakage in nW. CLK rises at 1 ns
# and captures the stored value, falls again at 3 ns for a state with
# CLK low, and D moves to its value at 4 ns. Q must hold the stored value
# from the first window to the end, and the two windows must agree, or
# the run stops with the state's name.
proc icdot::char::state_leakage {session vdd clock data output stored level value} {
    variable settling
    set when [join [list [expr {$level ? $clock : "!$clock"}] [expr {$value ? $data : "!$data"}] \
        [expr {$stored ? $output : "!$output"}]] &]
    set end [dict get $settling end]

    # set the state and hold it
    drive $session $data [pwl $vdd 1e-11 $stored [list 4e-9 $value]]
    drive $session $clock [pwl $vdd 1e-11 0 [concat {1e-9 1} [expr {$level ? {} : {3e-9 0}}]]]

    # Trapezoidal integration rings from point to point on quiet nodes at
    # steps of tens of ns and reads the mean power wrong, so this relies on
    # the gear integration of icdot::spice::deck. ngspice averages a window
    # without a time point to 0, so the maximum step keeps ten in each.
    icdot::spice::send $session [format "tran 1n %g 0 %g" $end [dict get $settling step]]

    # Q holds the stored value
    foreach time [list [lindex [dict get $settling early] 0] $end] {
        set held [measure $session held "find v([string tolower $output]) at=$time"]
        if {abs($held - $stored * $vdd) > 0.02 * $vdd} {
            icdot::fail icdot "leakage state $when: $output is at [format %.3g $held] V at [format %.3g $time] s, not $stored"
        }
    }

    # both windows
    set figures {}
    foreach window {early late} {
        lassign [dict get $settling $window] from to
        lappend figures [expr {[power $session [list $clock $data] $from $to] * 1e9}]
    }
    return [list $when [steady $when {*}$figures]]
}

# The later of a state's two window figures in nW, once both are positive
# finite numbers that agree within the tolerance of the later one.
proc icdot::char::steady {when early late {settling ""}} {
    if {$settling eq ""} {
        set settling $::icdot::char::settling
    }
    foreach figure [list $early $late] {
        if {![string is double -strict $figure] || !($figure > 0 && $figure < Inf)} {
            icdot::fail icdot "leakage state $when: a window gave '$figure' nW"
        }
    }
    if {abs($early - $late) > [dict get $settling tolerance] * $late} {
        icdot::fail icdot [format "leakage state %s has not settled: %.4g nW by %.3g s, %.4g nW by %.3g s" \
            $when $early [lindex [dict get $settling early] 1] $late [lindex [dict get $settling late] 1]]
    }
    return $late
}
