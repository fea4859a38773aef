# Liberty writer

namespace eval icdot::liberty {}

proc icdot::liberty::number {value} {
    if {![string is double -strict $value]} {
        icdot::fail icdot "Liberty value '$value' is not a number"
    }
    return [format %.7g $value]
}

proc icdot::liberty::list_of {values} {
    return "\"[join [lmap value $values {number $value}] {, }]\""
}

proc icdot::liberty::corner_name {corner} {
    set values [icdot::spice::corner $corner]
    set temp [dict get $values temp]
    set sign [expr {$temp < 0 ? "n" : ""}]
    set volts [string map {. v} [format %.2f [dict get $values vdd]]]
    return [format %s_%s%03dC_%s [dict get $values process] $sign [expr {abs(int($temp))}] $volts]
}

# Library header in the units and templates of the hd library. Internal
# energy is in pJ.
proc icdot::liberty::header {corner} {
    set values [icdot::spice::corner $corner]
    set name [corner_name $corner]
    set lines [list "library (\"icdot__$name\") \{" \
        "    delay_model : \"table_lookup\";" \
        "    time_unit : \"1ns\";" \
        "    voltage_unit : \"1V\";" \
        "    current_unit : \"1mA\";" \
        "    pulling_resistance_unit : \"1kohm\";" \
        "    leakage_power_unit : \"1nW\";" \
        "    capacitive_load_unit (1.0, \"pf\");" \
        "    default_max_transition : 1.5;" \
        "    default_cell_leakage_power : 0.0;" \
        "    default_fanout_load : 1.0;" \
        "    default_inout_pin_cap : 0.0;" \
        "    default_input_pin_cap : 0.0;" \
        "    default_output_pin_cap : 0.0;" \
        "    input_threshold_pct_rise : 50.0;" \
        "    input_threshold_pct_fall : 50.0;" \
        "    output_threshold_pct_rise : 50.0;" \
        "    output_threshold_pct_fall : 50.0;" \
        "    slew_lower_threshold_pct_rise : 20.0;" \
        "    slew_lower_threshold_pct_fall : 20.0;" \
        "    slew_upper_threshold_pct_rise : 80.0;" \
        "    slew_upper_threshold_pct_fall : 80.0;" \
        "    slew_derate_from_library : 1.0;" \
        "    nom_process : 1.0;" \
        "    nom_voltage : [number [dict get $values vdd]];" \
        "    nom_temperature : [number [dict get $values temp]];" \
        "    default_operating_conditions : \"$name\";" \
        "    operating_conditions (\"$name\") \{" \
        "        process : 1.0;" \
        "        voltage : [number [dict get $values vdd]];" \
        "        temperature : [number [dict get $values temp]];" \
        "    \}" \
        "    voltage_map (\"VPWR\", [number [dict get $values vdd]]);" \
        "    voltage_map (\"VPB\", [number [dict get $values vdd]]);" \
        "    voltage_map (\"VGND\", 0.0);" \
        "    voltage_map (\"VNB\", 0.0);" \
        "    lu_table_template (\"del_1_7_7\") \{" \
        "        variable_1 : \"input_net_transition\";" \
        "        variable_2 : \"total_output_net_capacitance\";" \
        "        index_1 (\"1, 2, 3, 4, 5, 6, 7\");" \
        "        index_2 (\"1, 2, 3, 4, 5, 6, 7\");" \
        "    \}" \
        "    lu_table_template (\"vio_3_3_1\") \{" \
        "        variable_1 : \"related_pin_transition\";" \
        "        variable_2 : \"constrained_pin_transition\";" \
        "        index_1 (\"1, 2, 3\");" \
        "        index_2 (\"1, 2, 3\");" \
        "    \}" \
        "    lu_table_template (\"constraint_3_0_1\") \{" \
        "        variable_1 : \"related_pin_transition\";" \
        "        index_1 (\"1, 2, 3\");" \
        "    \}" \
        "    power_lut_template (\"power_outputs_1\") \{" \
        "        variable_1 : \"input_transition_time\";" \
        "        variable_2 : \"total_output_net_capacitance\";" \
        "        index_1 (\"1, 2, 3, 4, 5, 6, 7\");" \
        "        index_2 (\"1, 2, 3, 4, 5, 6, 7\");" \
        "    \}" \
        "    power_lut_template (\"power_inputs_1\") \{" \
        "        variable_1 : \"input_transition_time\";" \
        "        index_1 (\"1, 2, 3, 4, 5, 6, 7\");" \
        "    \}"]
    return [join $lines \n]\n
}

# A table group: rows over index_1, columns over index_2. Without
# index_2 the table is one row over index_1.
proc icdot::liberty::table {indent kind template index1 index2 rows} {
    set pad [string repeat " " $indent]
    if {$index2 eq ""} {
        if {[llength [lindex $rows 0]] != [llength $index1] || [llength $rows] != 1} {
            icdot::fail icdot "$kind has [llength [lindex $rows 0]] values for [llength $index1] index values"
        }
        return [join [list "$pad$kind (\"$template\") \{" \
            "$pad    index_1 ([list_of $index1]);" \
            "$pad    values ([list_of [lindex $rows 0]]);" "$pad\}"] \n]
    }
    if {[llength $rows] != [llength $index1]} {
        icdot::fail icdot "$kind has [llength $rows] rows for [llength $index1] index values"
    }
    set lines [list "$pad$kind (\"$template\") \{" \
        "$pad    index_1 ([list_of $index1]);" \
        "$pad    index_2 ([list_of $index2]);"]
    set quoted {}
    foreach row $rows {
        if {[llength $row] != [llength $index2]} {
            icdot::fail icdot "$kind has a row of [llength $row] values for [llength $index2] index values"
        }
        lappend quoted [list_of $row]
    }
    lappend lines "$pad    values ([join $quoted ", \\\n$pad        "]);" "$pad\}"
    return [join $lines \n]
}

# The cell group of a measured cell. cell is a dict: name area function
# output inputs (name -> {rise fall} capacitance in pF), leakage (when
# -> nW), slews (ns), loads (pF), arcs (list of dicts: pin sense tables,
# where tables maps cell_rise rise_transition cell_fall fall_transition
# rise_power fall_power to rows of values), and dont_use where synthesis
# must not pick the cell. pin_power gives an input's own energy (pin ->
# rise_power and fall_power, one value per slew, in pJ), and constraints
# the timing groups of input pins (dicts of pin related type index_1,
# index_2 where the table has two indexes, and tables of rise_constraint
# and fall_constraint, either or both). A cell of several outputs gives outputs, a list
# of dicts of name function loads arcs, in place of output function arcs.
proc icdot::liberty::cell {cell} {
    set name [dict get $cell name]
    set slews [dict get $cell slews]
    set lines [list "    cell (\"$name\") \{" \
        "        area : [number [dict get $cell area]];"]

    # domino cells are instantiated, never picked by synthesis
    if {[dict exists $cell dont_use] && [dict get $cell dont_use]} {
        lappend lines "        dont_use : true;"
    }
    set leakage [dict get $cell leakage]
    set total 0.0
    dict for {when value} $leakage {
        lappend lines "        leakage_power () \{" "            value : [number $value];" "            when : \"$when\";" "        \}"
        set total [expr {$total + $value}]
    }
    lappend lines "        cell_leakage_power : [number [expr {$total / [dict size $leakage]}]];"
    foreach {pin type bias} {VGND primary_ground VNB VNB pwell "" VPB nwell "" VPWR primary_power VPB} {
        lappend lines "        pg_pin (\"$pin\") \{" "            pg_type : \"$type\";" "            voltage_name : \"$pin\";"
        if {$bias ne ""} {
            lappend lines "            related_bias_pin : \"$bias\";"
        }
        lappend lines "        \}"
    }
    if {[dict exists $cell ff]} {
        lassign [dict get $cell ff] clocked next
        lappend lines "        ff (\"IQ\", \"IQN\") \{" \
            "            clocked_on : \"$clocked\";" \
            "            next_state : \"$next\";" \
            "        \}"
    }
    set clocks [expr {[dict exists $cell clocks] ? [dict get $cell clocks] : {}}]
    set constraints [expr {[dict exists $cell constraints] ? [dict get $cell constraints] : {}}]
    dict for {pin capacitance} [dict get $cell inputs] {
        lassign $capacitance rise fall
        lappend lines "        pin (\"$pin\") \{" \
            "            direction : \"input\";" \
            "            capacitance : [number [expr {max($rise, $fall)}]];" \
            "            rise_capacitance : [number $rise];" \
            "            fall_capacitance : [number $fall];" \
            "            max_transition : 1.5;" \
            "            related_power_pin : \"VPWR\";" \
            "            related_ground_pin : \"VGND\";"
        if {$pin in $clocks} {
            lappend lines "            clock : true;"
        }
        if {[dict exists $cell pin_power $pin]} {
            lappend lines "            internal_power () \{"
            foreach kind {rise_power fall_power} {
                if {[dict exists $cell pin_power $pin $kind]} {
                    lappend lines [table 16 $kind power_inputs_1 $slews {} [list [dict get $cell pin_power $pin $kind]]]
                }
            }
            lappend lines "            \}"
        }
        foreach constraint $constraints {
            if {[dict get $constraint pin] ne $pin} {
                continue
            }
            set tables [dict get $constraint tables]
            set index2 [expr {[dict exists $constraint index_2] ? [dict get $constraint index_2] : ""}]
            set template [expr {$index2 eq "" ? "constraint_3_0_1" : "vio_3_3_1"}]
            lappend lines "            timing () \{" \
                "                related_pin : \"[dict get $constraint related]\";" \
                "                timing_type : \"[dict get $constraint type]\";"
            foreach kind {rise_constraint fall_constraint} {
                if {[dict exists $tables $kind]} {
                    set rows [dict get $tables $kind]
                    lappend lines [table 16 $kind $template [dict get $constraint index_1] $index2 \
                        [expr {$index2 eq "" ? [list $rows] : $rows}]]
                }
            }
            lappend lines "            \}"
        }
        lappend lines "        \}"
    }
    if {[dict exists $cell outputs]} {
        set outputs [dict get $cell outputs]
    } else {
        set outputs [list [dict create name [dict get $cell output] function [dict get $cell function] arcs [dict get $cell arcs]]]
    }
    foreach output $outputs {
        set loads [dict get [dict merge $cell $output] loads]
        lappend lines "        pin (\"[dict get $output name]\") \{" \
            "            direction : \"output\";" \
            "            function : \"[dict get $output function]\";" \
            "            max_capacitance : [number [lindex $loads end]];" \
            "            related_power_pin : \"VPWR\";" \
            "            related_ground_pin : \"VGND\";"
        foreach arc [dict get $output arcs] {
            set tables [dict get $arc tables]
            set type [expr {[dict exists $arc type] ? [dict get $arc type] : "combinational"}]
            lappend lines "            timing () \{" \
                "                related_pin : \"[dict get $arc pin]\";" \
                "                timing_sense : \"[dict get $arc sense]\";" \
                "                timing_type : \"$type\";"
            foreach kind {cell_rise rise_transition cell_fall fall_transition} {
                if {[dict exists $tables $kind]} {
                    lappend lines [table 16 $kind del_1_7_7 $slews $loads [dict get $tables $kind]]
                }
            }
            lappend lines "            \}"
            lappend lines "            internal_power () \{" "                related_pin : \"[dict get $arc pin]\";"
            foreach kind {rise_power fall_power} {
                if {[dict exists $tables $kind]} {
                    lappend lines [table 16 $kind power_outputs_1 $slews $loads [dict get $tables $kind]]
                }
            }
            lappend lines "            \}"
        }
        lappend lines "        \}"
    }
    lappend lines "    \}"
    return [join $lines \n]\n
}

# a figure as this writer prints it, in decimal
proc icdot::liberty::is_number {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

# The pin groups of a cell text that this writer made, as a dict of pin
# name -> group text.
proc icdot::liberty::pins {text} {
    set pins {}
    set starts [regexp -all -indices -inline {\n        pin \("(\w+)"\) \{} $text]
    foreach {whole name} $starts {
        set from [lindex $whole 0]
        set next [string first "\n        pin (" $text [expr {$from + 1}]]
        dict set pins [string range $text {*}$name] [string range $text $from [expr {$next < 0 ? "end" : $next}]]
    }
    return $pins
}

# The timing groups of a pin group, each from its opening line to its
# closing brace.
proc icdot::liberty::timing_groups {command block} {
    set groups {}
    set at 0
    while {[set at [string first "\n            timing () \{" $block $at]] >= 0} {
        set end [string first "\n            \}" $block [expr {$at + 1}]]
        if {$end < 0} {
            icdot::fail $command "a timing group does not close"
        }
        lappend groups [string range $block $at $end]
        set at $end
    }
    return $groups
}

# One table of a constraint group of a pin, from the pin groups of a
# cell in source, as a dict of index_1, index_2 (empty for a table of one
# index) and rows of numbers. A missing group or table, a figure that is
# not a number and rows of the wrong shape are errors of command.
proc icdot::liberty::constraint_table {command source pins pin type kind} {
    set what "the $kind table of the $type group on pin $pin in $source"
    set group ""
    if {[dict exists $pins $pin]} {
        foreach candidate [timing_groups $command [dict get $pins $pin]] {
            if {[string first "timing_type : \"$type\";" $candidate] >= 0} {
                set group $candidate
                break
            }
        }
    }
    if {$group eq ""} {
        icdot::fail $command "$source has no $type group on pin $pin"
    }
    set start [string first "$kind (" $group]
    if {$start < 0} {
        icdot::fail $command "the $type group on pin $pin in $source has no $kind table"
    }
    set end [string first "\}" $group $start]
    set table [string range $group $start $end]
    set pattern {^\w+ \("\w+"\) \{\s*index_1 \("([^"]*)"\);\s*(?:index_2 \("([^"]*)"\);\s*)?values \(((?:"[^"]*"|[\s,\\])*)\);\s*\}$}
    if {![regexp $pattern $table -> index1 index2 values]} {
        icdot::fail $command "$what does not parse"
    }
    set numbers {}
    foreach {name list} [list index_1 \"$index1\" index_2 [expr {$index2 eq "" ? "" : "\"$index2\""}] values $values] {
        set rows {}
        foreach {match row} [regexp -all -inline {"([^"]*)"} $list] {
            set figures {}
            foreach figure [split $row ,] {
                set figure [string trim $figure]
                if {![is_number $figure]} {
                    icdot::fail $command "$what holds '$figure' in $name, which is not a number"
                }
                lappend figures $figure
            }
            lappend rows $figures
        }
        dict set numbers $name $rows
    }
    set index1 [lindex [dict get $numbers index_1] 0]
    set rows [dict get $numbers values]
    if {$index2 eq ""} {
        if {[llength $rows] != 1 || [llength [lindex $rows 0]] != [llength $index1]} {
            icdot::fail $command "$what does not hold one row of [llength $index1] values"
        }
        return [dict create index_1 $index1 index_2 {} rows $rows]
    }
    set index2 [lindex [dict get $numbers index_2] 0]
    if {[llength $rows] != [llength $index1]} {
        icdot::fail $command "$what has [llength $rows] rows for [llength $index1] index_1 values"
    }
    foreach row $rows {
        if {[llength $row] != [llength $index2]} {
            icdot::fail $command "$what has a row of [llength $row] values for [llength $index2] index_2 values"
        }
    }
    return [dict create index_1 $index1 index_2 $index2 rows $rows]
}

# The cell group of a one-cell Liberty file that icdot::char wrote, for
# the merge. The file must parse statement by statement into one library
# group with balanced braces, whose last member is the one cell group of
# the given name, and every figure of that group must be a number. The
# errors name the command and the file.
proc icdot::liberty::group {command path text cell} {
    set simple {^\s*(\w+)\s*:\s*("[^"]*"|[^";]*)\s*;\s*$}
    set complex {^\s*(\w+)\s*\(((?:"[^"]*"|[^"()])*)\)\s*;\s*$}
    set open {^\s*(\w+)\s*\(((?:"[^"]*"|[^"()])*)\)\s*\{\s*$}
    set close {^\s*\}\s*$}

    # statements, with a line that ends in a backslash joined to the next
    set statements {}
    set number 0
    set statement ""
    foreach line [split $text \n] {
        incr number
        if {$statement eq ""} {
            set first $number
        }
        regsub -all {/\*.*?\*/} $line "" line
        if {[string first /* $line] >= 0 || [string first */ $line] >= 0} {
            icdot::fail $command "$path: line $number has a comment that does not close on its line"
        }
        if {[regexp {\\\s*$} $line]} {
            append statement [regsub {\\\s*$} $line ""] " "
            continue
        }
        append statement $line
        if {[string trim $statement] ne ""} {
            lappend statements $first $statement
        }
        set statement ""
    }
    if {$statement ne ""} {
        icdot::fail $command "$path: line $first continues past the end of the file"
    }

    # groups and their nesting
    set stack {}
    set library 0
    set cells {}
    set cell_end 0
    foreach {line statement} $statements {
        set depth [llength $stack]
        if {$depth == 0 && $library} {
            icdot::fail $command "$path: line $line is after the library group"
        }
        if {$cell_end && $depth == 1 && ![regexp $close $statement]} {
            icdot::fail $command "$path: line $line is after the cell group"
        }
        if {[regexp $open $statement -> name arguments]} {
            if {$depth == 0} {
                if {$name ne "library"} {
                    icdot::fail $command "$path: line $line opens a $name group outside the library group"
                }
                set library $line
            }
            if {$name eq "cell"} {
                if {$depth != 1} {
                    icdot::fail $command "$path: line $line opens a cell group inside a [lindex $stack end 0] group"
                }
                lappend cells [string trim $arguments { "}] $line
            }
            lappend stack [list $name $line]
        } elseif {[regexp $close $statement]} {
            if {$depth == 0} {
                icdot::fail $command "$path: unbalanced braces, line $line closes a group that was not opened"
            }
            if {[lindex $stack end 0] eq "cell"} {
                set cell_end $line
            }
            set stack [lrange $stack 0 end-1]
        } elseif {$depth == 0} {
            icdot::fail $command "$path: line $line is outside the library group"
        } elseif {![regexp $simple $statement] && ![regexp $complex $statement]} {
            icdot::fail $command "$path: line $line does not parse: [string trim $statement]"
        }
    }
    if {[llength $stack]} {
        lassign [lindex $stack end] name line
        icdot::fail $command "$path: unbalanced braces, the $name group of line $line is not closed"
    }
    if {!$library} {
        icdot::fail $command "$path: no library group"
    }
    if {[llength $cells] != 2} {
        icdot::fail $command "$path: [expr {[llength $cells] / 2}] cell groups, not one of $cell"
    }
    lassign $cells name start
    if {$name ne $cell} {
        icdot::fail $command "$path: the cell group is $name, not $cell"
    }

    # Figures of the cell group. A simple attribute that is neither quoted
    # nor a truth value is a figure.
    foreach {line statement} $statements {
        if {$line < $start || $line > $cell_end} {
            continue
        }
        if {[regexp $simple $statement -> name value]} {
            set value [string trim $value]
            if {![string match {"*} $value] && $value ni {true false} && ![is_number $value]} {
                icdot::fail $command "$path: line $line: $name '$value' is not a number"
            }
        } elseif {[regexp $complex $statement -> name arguments] && [regexp {^(values|index_\d+)$} $name]} {
            set rows [regexp -all -inline {"[^"]*"} $arguments]
            if {[llength $rows] == 0 || [regsub -all {"[^"]*"|[\s,]} $arguments ""] ne ""} {
                icdot::fail $command "$path: line $line: $name holds something other than quoted rows"
            }
            foreach row $rows {
                foreach figure [split [string trim $row \"] ,] {
                    set figure [string trim $figure]
                    if {![is_number $figure]} {
                        icdot::fail $command "$path: line $line: $name figure '$figure' is not a number"
                    }
                }
            }
        }
    }
    return [join [lrange [split $text \n] $start-1 $cell_end-1] \n]\n
}

# Join cell groups in the given order under the corner's header.
proc icdot::liberty::merge {corner groups} {
    set text "/* Generated by icdot::char -merge. Do not edit. */\n[header $corner]"
    foreach group $groups {
        append text \n $group
    }
    append text "\}\n"
    return $text
}

# One table of one arc in a Liberty file that this writer made, as a
# dict of index_1, index_2 and rows, or empty when the arc lacks it.
# Delay and slew tables sit in the arc's timing group, energy tables in
# its internal_power group.
proc icdot::liberty::read {text pin kind} {
    set group [expr {$kind in {rise_power fall_power} ? "internal_power () \{" : "timing () \{"}]
    set template [expr {$kind in {rise_power fall_power} ? "power_outputs_1" : "del_1_7_7"}]
    set at 0
    set arc ""
    while {[set at [string first $group $text $at]] >= 0} {
        set end [string first "\n            \}" $text $at]
        set body [string range $text $at $end]
        if {[string first "related_pin : \"$pin\";" $body] >= 0} {
            set arc $body
            break
        }
        incr at
    }
    if {$arc eq ""} {
        icdot::fail icdot "no arc from $pin"
    }
    set pattern "$kind \\(\"$template\"\\) "
    append pattern {\{\s*index_1 \("([^"]*)"\);\s*index_2 \("([^"]*)"\);\s*values \(([^)]*)\);}
    if {![regexp $pattern $arc -> index1 index2 values]} {
        return {}
    }
    set rows {}
    foreach {match row} [regexp -all -inline {"([^"]*)"} $values] {
        lappend rows [split [string map {" " ""} $row] ,]
    }
    return [dict create index_1 [split [string map {" " ""} $index1] ,] \
        index_2 [split [string map {" " ""} $index2] ,] rows $rows]
}
