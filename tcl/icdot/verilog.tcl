# Verilog views with specify delays

namespace eval icdot::verilog {
    variable slew 0.122474
    variable load 0.005
    variable constraint_types {setup_rising setup_falling hold_rising hold_falling min_pulse_width
        minimum_period recovery_rising recovery_falling removal_rising removal_falling
        non_seq_setup_rising non_seq_setup_falling non_seq_hold_rising non_seq_hold_falling}
}

# the position in a list of numbers nearest a value, the first of equals
proc icdot::verilog::nearest {values target} {
    set best 0
    for {set index 1} {$index < [llength $values]} {incr index} {
        if {abs([lindex $values $index] - $target) < abs([lindex $values $best] - $target)} {
            set best $index
        }
    }
    return $best
}

proc icdot::verilog::delay {table} {
    variable slew
    variable load
    set row [nearest [dict get $table index_1] $slew]
    set column [nearest [dict get $table index_2] $load]
    return [lindex [dict get $table rows] $row $column]
}

# A value at the slew above, linear between the two index entries around
# it. The index must rise and span the slew.
proc icdot::verilog::interpolate {index values what} {
    variable slew
    if {[llength $index] < 2} {
        icdot::fail icdot::verilog "$what has [llength $index] index values, not two or more"
    }
    for {set at 1} {$at < [llength $index]} {incr at} {
        if {[lindex $index $at] <= [lindex $index $at-1]} {
            icdot::fail icdot::verilog "$what has an index that does not rise: [join $index {, }]"
        }
    }
    if {$slew < [lindex $index 0] || $slew > [lindex $index end]} {
        icdot::fail icdot::verilog "$what has an index from [lindex $index 0] to [lindex $index end], which does not span $slew ns"
    }
    set at 1
    while {[lindex $index $at] < $slew} {
        incr at
    }
    set low [lindex $index $at-1]
    set high [lindex $index $at]
    set share [expr {($slew - $low) / ($high - $low)}]
    return [expr {[lindex $values $at-1] + $share * ([lindex $values $at] - [lindex $values $at-1])}]
}

# A constraint value at the slew above. A table with two indexes is
# interpolated on index_2 in each row and then on index_1.
proc icdot::verilog::constraint {lib pins pin type kind} {
    set what "the $kind table of the $type group on pin $pin in $lib"
    set table [icdot::liberty::constraint_table icdot::verilog $lib $pins $pin $type $kind]
    set index1 [dict get $table index_1]
    set rows [dict get $table rows]
    if {[dict get $table index_2] eq ""} {
        return [interpolate $index1 [lindex $rows 0] $what]
    }
    set column [lmap row $rows {interpolate [dict get $table index_2] $row $what}]
    return [interpolate $index1 $column $what]
}

# a limit in ns as the specify block writes it
proc icdot::verilog::limit {value} {
    set text [format %.3f $value]
    if {$text eq "-0.000"} {
        set text 0.000
    }
    return $text
}

# Timing checks of a cell whose model has a notifier, on its clock CLK. A
# flip-flop (a cell with an ff group) gets a $setuphold per data input and
# edge, a domino cell a $setup per input for its falling edge, and both a
# $width per level of CLK.
proc icdot::verilog::checks {lib text} {
    set pins [icdot::liberty::pins $text]
    set clock CLK
    if {![dict exists $pins $clock]} {
        icdot::fail icdot::verilog "$lib has no pin $clock for the timing checks"
    }
    set inputs {}
    dict for {pin block} $pins {
        if {$pin ne $clock && [regexp {\n            direction : "input";} $block]} {
            lappend inputs $pin
        }
    }
    set checks {}
    if {[regexp {\n        ff \(} $text]} {
        foreach pin $inputs {
            foreach {edge kind} {posedge rise_constraint negedge fall_constraint} {
                set setup [constraint $lib $pins $pin setup_rising $kind]
                set hold [constraint $lib $pins $pin hold_rising $kind]
                lappend checks "\$setuphold(posedge $clock, $edge $pin, [limit $setup], [limit $hold], notifier);"
            }
        }
    } else {
        foreach pin $inputs {
            set setup [constraint $lib $pins $pin non_seq_setup_rising fall_constraint]
            lappend checks "\$setup(negedge $pin, posedge $clock, [limit $setup], notifier);"
        }
    }
    foreach {edge kind} {posedge rise_constraint negedge fall_constraint} {
        set width [constraint $lib $pins $clock min_pulse_width $kind]
        lappend checks "\$width($edge $clock, [limit $width], 0, notifier);"
    }
    return $checks
}

# Delays are taken at the index entries nearest the slew and load above.
# An arc with rising tables only, as a domino input has, gets its rise
# delay for both edges, because Z never falls through that arc. Timing
# check limits are interpolated at that slew on every slew index of their
# constraint tables, which are too coarse for the nearest entry.
proc icdot::verilog {cell args} {
    set command icdot::verilog
    set root [project_root $command $cell $args]
    set lib [file join $root build lib tt $cell.lib]
    if {![file exists $lib]} {
        fail $command "no tt Liberty file $lib (icdot::char $cell -corner tt)"
    }
    set text [read_file $lib]
    set model [file join $root cells $cell $cell.v]
    set source [read_file $model]
    if {[regexp {\mspecify\M} $source]} {
        fail $command "$model already has a specify block"
    }

    # one path per output and timing arc
    set paths {}
    set starts [regexp -all -indices -inline {\n        pin \("(\w+)"\) \{\s*direction : "output"} $text]
    foreach {whole name} $starts {
        set output [string range $text {*}$name]
        set from [lindex $whole 0]
        set next [string first "\n        pin (" $text [expr {$from + 1}]]
        set block [string range $text $from [expr {$next < 0 ? "end" : $next}]]
        foreach {match pin} [regexp -all -inline {related_pin : "(\w+)";\s*timing_sense} $block] {
            set rise [icdot::liberty::read $block $pin cell_rise]
            set fall [icdot::liberty::read $block $pin cell_fall]
            if {$rise eq ""} {
                fail $command "the arc from $pin to $output has no cell_rise table"
            }
            set rising [verilog::delay $rise]
            set falling [expr {$fall eq "" ? $rising : [verilog::delay $fall]}]
            lappend paths [format "        (%s => %s) = (%.3f, %.3f);" $pin $output $rising $falling]
        }
    }
    if {[llength $paths] == 0} {
        fail $command "$lib has no timing arc"
    }

    # Timing checks
    # A model with a notifier takes its checks from the Liberty file. A
    # Liberty file with constraint groups for a model without a notifier
    # is an error, so that no group is dropped unseen.
    set checks {}
    set types [lmap type $verilog::constraint_types {
        if {[string first "timing_type : \"$type\";" $text] < 0} continue
        set type
    }]
    if {[regexp {\mreg\s+notifier\s*;} $source]} {
        set checks [verilog::checks $lib $text]
    } elseif {[llength $types]} {
        fail $command "$lib has [join $types {, }] groups, and $model has no notifier for their timing checks"
    }

    set lines [concat $paths [lmap check $checks {format "        %s" $check}]]
    set block "    specify\n[join $lines \n]\n    endspecify\n\n"
    set at [string last "endmodule" $source]
    if {$at < 0} {
        fail $command "$model has no endmodule"
    }
    set header "// Generated by icdot::verilog from cells/$cell/$cell.v and the tt Liberty file. Do not edit.\n"
    set path [file join $root build verilog $cell.v]
    replace_file $path "$header[string range $source 0 [expr {$at - 1}]]$block[string range $source $at end]"
    puts "$cell: wrote $path with [llength $paths] specify paths and [llength $checks] timing checks"
    return $path
}
