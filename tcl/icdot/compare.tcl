# Liberty figures for the comparison with hd

namespace eval icdot::compare {
    variable slew 0.1
    variable load 0.005
}

proc icdot::compare::fail {message} {
    icdot::fail icdot::compare $message
}

# One group of a Liberty text, parsed from the line at offset from to
# the brace that closes it, as a dict of type, name, attributes and
# groups. A line that does not parse, a comment that does not close on
# its line and a group that does not close are errors.
proc icdot::compare::parse {path text from} {
    set open {^\s*(\w+)\s*\(((?:"[^"]*"|[^"()])*)\)\s*\{\s*$}
    set close {^\s*\}\s*$}
    set simple {^\s*(\w+)\s*:\s*("[^"]*"|[^";]*)\s*;\s*$}
    set complex {^\s*(\w+)\s*\(((?:"[^"]*"|[^"()])*)\)\s*;\s*$}

    set number [expr {[regexp -all \n [string range $text 0 $from-1]] + 1}]
    set stack {}
    set statement ""
    set at $from
    while {$at < [string length $text]} {
        set end [string first \n $text $at]
        if {$end < 0} {
            set end [string length $text]
        }
        set line [string range $text $at $end-1]
        set at [expr {$end + 1}]
        if {$statement eq ""} {
            set first $number
        }
        incr number
        regsub -all {/\*.*?\*/} $line "" line
        if {[string first /* $line] >= 0 || [string first */ $line] >= 0} {
            fail "$path: line $first has a comment that does not close on its line"
        }
        if {[regexp {\\\s*$} $line]} {
            append statement [regsub {\\\s*$} $line ""] " "
            continue
        }
        append statement $line
        if {[string trim $statement] eq ""} {
            set statement ""
            continue
        }
        if {[regexp $open $statement -> type name]} {
            lappend stack [dict create type $type name [string trim $name { "}] attributes {} groups {}]
        } elseif {[regexp $close $statement]} {
            if {[llength $stack] == 0} {
                fail "$path: line $first closes a group that was not opened"
            }
            set group [lindex $stack end]
            set stack [lrange $stack 0 end-1]
            if {[llength $stack] == 0} {
                return $group
            }
            set parent [lindex $stack end]
            dict lappend parent groups $group
            lset stack end $parent
        } elseif {[llength $stack] == 0} {
            fail "$path: line $first is not the start of a group"
        } elseif {[regexp $simple $statement -> key value] || [regexp $complex $statement -> key value]} {
            set group [lindex $stack end]
            dict set group attributes $key [string trim $value]
            lset stack end $group
        } else {
            fail "$path: line $first does not parse: [string trim $statement]"
        }
        set statement ""
    }
    fail "$path: the group of line [expr {[regexp -all \n [string range $text 0 $from-1]] + 1}] does not close"
}

# The cell group of a Liberty file, and the library's table templates as
# a dict of template name -> list of its variables.
proc icdot::compare::cell {path text name} {
    set pattern {^\s*cell \("?}
    append pattern $name {"?\) \{}
    if {![regexp -indices -line $pattern $text where]} {
        fail "$path has no cell $name"
    }
    return [parse $path $text [lindex $where 0]]
}

proc icdot::compare::templates {path text} {
    set templates {}
    foreach whole [regexp -all -indices -inline -line {^\s*(?:lu_table_template|power_lut_template) \(} $text] {
        set group [parse $path $text [lindex $whole 0]]
        set variables {}
        foreach key {variable_1 variable_2 variable_3} {
            if {[dict exists $group attributes $key]} {
                lappend variables [string trim [dict get $group attributes $key] \"]
            }
        }
        dict set templates [dict get $group name] $variables
    }
    if {[dict size $templates] == 0} {
        fail "$path has no table templates"
    }
    return $templates
}

proc icdot::compare::attribute {group key what} {
    set value [string trim [attribute_text $group $key $what] \"]
    if {![icdot::liberty::is_number $value]} {
        fail "$what has $key '$value', which is not a number"
    }
    return $value
}

proc icdot::compare::groups {group type {name *}} {
    set found {}
    foreach child [dict get $group groups] {
        if {[dict get $child type] eq $type && [string match $name [dict get $child name]]} {
            lappend found $child
        }
    }
    return $found
}

proc icdot::compare::pin {cell name what} {
    set pins [groups $cell pin $name]
    if {[llength $pins] != 1} {
        fail "$what has no pin $name"
    }
    return [lindex $pins 0]
}

# the numbers of an index or values attribute, row by row
proc icdot::compare::numbers {text what} {
    set rows {}
    foreach {match row} [regexp -all -inline {"([^"]*)"} $text] {
        set figures {}
        foreach figure [split $row ,] {
            set figure [string trim $figure]
            if {![icdot::liberty::is_number $figure]} {
                fail "$what holds '$figure', which is not a number"
            }
            lappend figures $figure
        }
        lappend rows $figures
    }
    if {[llength $rows] == 0} {
        fail "$what holds no numbers"
    }
    return $rows
}

# linear between the index entries around x, never beyond the index
proc icdot::compare::between {index values x what} {
    for {set at 1} {$at < [llength $index]} {incr at} {
        if {[lindex $index $at] <= [lindex $index $at-1]} {
            fail "$what has an index that does not rise: [join $index {, }]"
        }
    }
    if {[llength $index] < 2 || $x < [lindex $index 0] || $x > [lindex $index end]} {
        fail "$what has an index from [lindex $index 0] to [lindex $index end], which does not span $x"
    }
    set at 1
    while {[lindex $index $at] < $x} {
        incr at
    }
    set low [lindex $index $at-1]
    set share [expr {($x - $low) / ([lindex $index $at] - $low)}]
    return [expr {[lindex $values $at-1] + $share * ([lindex $values $at] - [lindex $values $at-1])}]
}

# A table's value at the comparison slew on every transition variable
# and the comparison load on the capacitance variable.
proc icdot::compare::value {templates table what} {
    variable slew
    variable load
    set template [dict get $table name]
    if {![dict exists $templates $template]} {
        fail "$what uses template $template, which the library does not define"
    }
    set points {}
    foreach variable [dict get $templates $template] {
        switch -- $variable {
            input_net_transition - input_transition_time - related_pin_transition - constrained_pin_transition {
                lappend points $slew
            }
            total_output_net_capacitance {
                lappend points $load
            }
            default {
                fail "$what has a variable $variable that the comparison does not know"
            }
        }
    }
    set rows [numbers [attribute_text $table values $what] "the values of $what"]
    set index1 [lindex [numbers [attribute_text $table index_1 $what] "index_1 of $what"] 0]
    if {[llength $points] == 1} {
        if {[llength $rows] != 1 || [llength [lindex $rows 0]] != [llength $index1]} {
            fail "$what does not hold one row of [llength $index1] values"
        }
        return [between $index1 [lindex $rows 0] [lindex $points 0] $what]
    }
    set index2 [lindex [numbers [attribute_text $table index_2 $what] "index_2 of $what"] 0]
    if {[llength $rows] != [llength $index1]} {
        fail "$what has [llength $rows] rows for [llength $index1] index_1 values"
    }
    set column {}
    foreach row $rows {
        if {[llength $row] != [llength $index2]} {
            fail "$what has a row of [llength $row] values for [llength $index2] index_2 values"
        }
        lappend column [between $index2 $row [lindex $points 1] $what]
    }
    return [between $index1 $column [lindex $points 0] $what]
}

proc icdot::compare::attribute_text {group key what} {
    if {![dict exists $group attributes $key]} {
        fail "$what has no $key"
    }
    return [dict get $group attributes $key]
}

# The one table of a kind in the groups of a type under pin output whose
# related pin is related and whose timing type is one of types (empty
# for none stated). Two such tables are an error, none gives empty.
proc icdot::compare::table {cell output related group_type kind types what} {
    set found {}
    foreach group [groups [pin $cell $output $what] $group_type] {
        set attributes [dict get $group attributes]
        if {![dict exists $attributes related_pin] || [string trim [dict get $attributes related_pin] \"] ne $related} {
            continue
        }
        set type ""
        if {[dict exists $attributes timing_type]} {
            set type [string trim [dict get $attributes timing_type] \"]
        }
        if {$group_type eq "timing" && $type ni $types} {
            continue
        }
        lappend found {*}[groups $group $kind]
    }
    if {[llength $found] > 1} {
        fail "$what has [llength $found] $kind tables from $related to $output"
    }
    return [lindex $found 0]
}

# Figures of one arc: rise and fall delay in ps, and the internal energy
# of one rising plus one falling output in fJ. A delay the arc lacks is
# empty, and so is the energy of an edge it lacks.
proc icdot::compare::arc {templates cell output related what} {
    set delays {"" combinational combinational_rise combinational_fall rising_edge falling_edge preset clear}
    set figures {}
    foreach kind {cell_rise cell_fall} key {rise fall} {
        set table [table $cell $output $related timing $kind $delays $what]
        dict set figures $key [expr {$table eq "" ? "" : 1000.0 * [value $templates $table "$kind of $what from $related to $output"]}]
    }
    if {[dict get $figures rise] eq "" && [dict get $figures fall] eq ""} {
        fail "$what has no delay from $related to $output"
    }
    set energy ""
    foreach kind {rise_power fall_power} key {rise fall} {
        if {[dict get $figures $key] eq ""} {
            continue
        }
        set table [table $cell $output $related internal_power $kind {} $what]
        if {$table eq ""} {
            fail "$what has no $kind from $related to $output"
        }
        set energy [expr {($energy eq "" ? 0 : $energy) + 1000.0 * [value $templates $table "$kind of $what from $related to $output"]}]
    }
    dict set figures energy $energy
    return $figures
}

# a constraint of pin on related in ps at the comparison slews
proc icdot::compare::constraint {templates cell pin related type kind what} {
    foreach group [groups [pin $cell $pin $what] timing] {
        set attributes [dict get $group attributes]
        if {[dict exists $attributes related_pin] && [string trim [dict get $attributes related_pin] \"] eq $related
                && [dict exists $attributes timing_type] && [string trim [dict get $attributes timing_type] \"] eq $type} {
            set tables [groups $group $kind]
            if {[llength $tables] != 1} {
                fail "$what has no $kind table of $type on $pin"
            }
            return [expr {1000.0 * [value $templates [lindex $tables 0] "$kind of $type on $pin of $what"]}]
        }
    }
    fail "$what has no $type group on $pin"
}
