# Shared procedures of the domino timing tests

# The text of a pin's group from a marker to the close of the group that
# holds it, as a timing or internal_power group of the pin.
proc pin_group {text pin marker} {
    set at [string first "pin (\"$pin\") \{" $text]
    if {$at < 0} {
        error "no pin $pin"
    }
    set end [string first "\n        \}" $text $at]
    set from [string first $marker $text $at]
    if {$from < 0 || $from > $end} {
        error "no '$marker' on pin $pin"
    }
    return [string range $text $from [string first "\n            \}" $text $from]]
}

# the rows of a table of a group, as lists of figures in the Liberty unit
proc table_rows {group kind} {
    if {![regexp "$kind \\(\"\[^\"\]*\"\\) \\{(.*?)\\}" $group -> table]} {
        error "no $kind table"
    }
    if {![regexp {values \(([^)]*)\)} $table -> values]} {
        error "no values in the $kind table"
    }
    return [lmap row [regexp -all -inline {"[^"]*"} $values] {split [string map {" " "" \" ""} $row] ,}]
}

# One ngspice batch run of a bench deck on the extracted cell at a corner
# (tt unless given) with the given parameters. Returns the output lines.
proc run_deck {cell bench params {corner tt}} {
    set values [icdot::spice::corner $corner]
    set dir [file join $::root build test [file rootname [file tail $bench]]]
    if {$corner ne "tt"} {
        append dir _$corner
    }
    file delete -force $dir
    file mkdir $dir
    set deck [file join $dir deck.spice]
    icdot::write_file $deck [join [list "* [file tail $bench] at $corner" \
        ".lib [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice] [dict get $values process]" \
        ".temp [dict get $values temp]" ".param vdd=[dict get $values vdd] $params" \
        ".include [file join $::root build extracted $cell.spice]" ".include $bench" .end] \n]\n

    # ngspice writes bsim4v5.out into its working folder.
    set status [catch {exec sh -c {cd "$1" && OMP_NUM_THREADS=1 exec ngspice -b deck.spice} sh $dir 2>@1} output]
    icdot::write_file [file join $dir ngspice.log] $output
    if {$status || [regexp -nocase -line {^\s*error} $output]} {
        error "ngspice failed (log [file join $dir ngspice.log])"
    }
    return [split $output \n]
}

# The figure name after each step line of a sweep, keyed by the step in
# ps. A step without its figure is an error.
proc sweep_figures {lines step_name name} {
    set result {}
    set step {}
    foreach line $lines {
        if {[regexp "^$step_name = (\\S+)" $line -> value]} {
            set step [expr {round($value * 1e12)}]
            continue
        }
        if {$step ne "" && [regexp "^$name\\s*=\\s*(\\S+)" $line -> value]} {
            dict set result $step [icdot::spice::value [list $line] $name]
            set step {}
        }
    }
    if {[dict size $result] == 0} {
        error "the sweep printed no $name"
    }
    return $result
}

# the latest passing offset of a sweep, scanning from the earliest
proc latest {peaks limit} {
    set found {}
    foreach offset [lsort -integer [dict keys $peaks]] {
        if {[dict get $peaks $offset] > $limit} {
            break
        }
        set found $offset
    }
    return $found
}

# the shortest passing width of a sweep, or empty
proc shortest {levels limit} {
    set found {}
    foreach width [lsort -integer -decreasing [dict keys $levels]] {
        if {[dict get $levels $width] < $limit} {
            break
        }
        set found $width
    }
    return $found
}

# The characteriser's measured setup in ps of an input's fall at one CLK
# and input slew (ns), with the inputs in sides high, on the extracted cell
# at tt with Z at the timing load: the boundary before the Liberty's floor
# at 0. Negative means after CLK's half swing.
proc measured_setup {cell input slew {sides {}}} {
    set recipe [dict get $::icdot::char::recipes $cell]
    set netlist [file join $::root build extracted $cell.spice]
    set dir [file join $::root build test setup_search_$cell]
    file delete -force $dir
    file mkdir $dir
    set clock [dict get $recipe clock]
    set inputs [dict get $recipe inputs]
    set output [dict get $recipe output]
    icdot::char::bench [file join $dir bench.spice] $cell [icdot::subckt_ports $netlist $cell] \
        [concat [list $clock] $inputs] [list $output]
    set session [icdot::spice::start $dir [icdot::spice::deck "$cell setup search" tt \
        [list $netlist [file join $dir bench.spice]]]]
    try {
        icdot::spice::send $session "alter cload capacitance = [dict get $::icdot::char::domino_timing load]p"
        set rows [icdot::char::domino_setup_table $session [dict get [icdot::spice::corner tt] vdd] $clock $inputs $output $input [list $slew] $sides]
    } finally {
        icdot::spice::stop $session
    }
    return [expr {round([lindex $rows 0 0] * 1000)}]
}
