# Comparison tables against hd

source [file join [file dirname [file normalize [info script]]] common.tcl]

set small [file join $::cases compare small.lib]
set small_text [icdot::read_file $small]
set templates [icdot::compare::templates $small $small_text]

# a copy of the small library with one text replaced
proc variant {name from to} {
    set dir [file join $::root build test compare]
    file mkdir $dir
    set path [file join $dir $name.lib]
    set text [icdot::read_file $::small]
    set changed [string map [list $from $to] $text]
    if {$changed eq $text} {
        error "no '$from' in $::small"
    }
    icdot::write_file $path $changed
    return $path
}

proc arc_of {path cell output related} {
    set text [icdot::read_file $path]
    return [icdot::compare::arc [icdot::compare::templates $path $text] [icdot::compare::cell $path $text $cell] $output $related $cell]
}

puts "compare: figures against a hand calculation"

# At 0.1 ns and 5 fF the slew share is 0.5 and the load share 0.025, so
# cell_rise is 0.025 + 0.5 * (10.025 - 0.025) = 5.025 ns. With the axes
# swapped it would read 0.75 ns.
test compare-delay {delays interpolated on both indexes, each on its own axis} -body {
    set figures [arc_of $small small_inv Y A]
    list [format %.1f [dict get $figures rise]] [format %.1f [dict get $figures fall]]
} -result {5025.0 205.0}

test compare-energy {energy is rise plus fall internal energy in fJ} -body {
    format %.3f [dict get [arc_of $small small_inv Y A] energy]
} -result 5.000

test compare-constraint {setup at 0.1 ns on both pins} -body {
    set cell [icdot::compare::cell $small $small_text small_flop]
    list [format %.1f [icdot::compare::constraint $templates $cell D CLK setup_rising rise_constraint small_flop]] \
        [format %.1f [icdot::compare::constraint $templates $cell D CLK setup_rising fall_constraint small_flop]]
} -result {200.0 200.0}

test compare-hd-point {one hd delay at an index point of its own table equals the table's entry} -body {
    set path [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]
    set text [icdot::read_file $path]
    set cell [icdot::compare::cell $path $text sky130_fd_sc_hd__clkinv_2]
    set timing [lindex [icdot::compare::groups [icdot::compare::pin $cell Y hd] timing] 0]
    set table [lindex [icdot::compare::groups $timing cell_rise] 0]
    set index1 [lindex [icdot::compare::numbers [dict get $table attributes index_1] index_1] 0]
    set index2 [lindex [icdot::compare::numbers [dict get $table attributes index_2] index_2] 0]
    set rows [icdot::compare::numbers [dict get $table attributes values] values]
    set icdot::compare::slew [lindex $index1 2]
    set icdot::compare::load [lindex $index2 3]
    set value [icdot::compare::value [icdot::compare::templates $path $text] $table clkinv_2]
    set icdot::compare::slew 0.1
    set icdot::compare::load 0.005
    expr {abs($value - [lindex $rows 2 3]) < 1e-12}
} -result 1

puts "compare: the limits of a table's index"

test compare-index-end {a point on the last index entry is read} -body {
    set icdot::compare::slew 0.2
    set value [icdot::compare::between {0.0 0.2} {1 3} 0.2 edge]
    set icdot::compare::slew 0.1
    format %.3f $value
} -result 3.000

test compare-index-past {a point just past the index is an error, never an extrapolation} -body {
    message {icdot::compare::between {0.0 0.2} {1 3} 0.2001 past}
} -result {icdot::compare: past has an index from 0.0 to 0.2, which does not span 0.2001}

test compare-index-before {a point just before the index is an error} -body {
    message {icdot::compare::between {0.01 0.2} {1 3} 0.0099 before}
} -result {icdot::compare: before has an index from 0.01 to 0.2, which does not span 0.0099}

test compare-index-falling {an index that does not rise is an error} -body {
    message {icdot::compare::between {0.2 0.0} {1 3} 0.1 falling}
} -result {icdot::compare: falling has an index that does not rise: 0.2, 0.0}

puts "compare: missing and garbled input"

test compare-no-cell {a cell the file lacks is an error} -body {
    message {icdot::compare::cell $small $small_text nokit_inv}
} -result "icdot::compare: $small has no cell nokit_inv"

test compare-no-pin {a pin the cell lacks is an error} -body {
    message {arc_of $small small_inv Q A}
} -result {icdot::compare: small_inv has no pin Q}

test compare-no-arc {an arc the cell lacks is an error} -body {
    message {arc_of $small small_inv Y B}
} -result {icdot::compare: small_inv has no delay from B to Y}

test compare-garbled {a line that does not parse is an error} -body {
    set path [variant garbled {area : 2.5024;} {area 2.5024}]
    message {icdot::compare::cell $path [icdot::read_file $path] small_inv}
} -match glob -result {icdot::compare: */garbled.lib: line 25 does not parse: area 2.5024}

test compare-unclosed {a group that does not close is an error} -body {
    set path [variant unclosed "        \}\n    \}\n\}\n" "        \}\n"]
    message {icdot::compare::cell $path [icdot::read_file $path] small_flop}
} -match glob -result {icdot::compare: */unclosed.lib: the group of line 64 does not close}

test compare-not-number {a table figure that is not a number is an error} -body {
    set path [variant not_number {"0.0, 0.2", "0.4, 0.6"} {"0.0, 0.2", "0.4, fast"}]
    message {arc_of $path small_inv Y A}
} -match glob -result {icdot::compare: the values of cell_fall of small_inv from A to Y holds 'fast', which is not a number}

test compare-row-shape {a row of the wrong length is an error} -body {
    set path [variant short_row {"0.0, 0.2", "0.4, 0.6"} {"0.0, 0.2", "0.4"}]
    message {arc_of $path small_inv Y A}
} -result {icdot::compare: cell_fall of small_inv from A to Y has a row of 1 values for 2 index_2 values}

test compare-unknown-variable {a template variable the comparison does not know is an error} -body {
    set path [variant variable "\"del_2_2\") \{\n        variable_1 : \"input_net_transition\";\n        variable_2 : \"total_output_net_capacitance\";" \
        "\"del_2_2\") \{\n        variable_1 : \"input_net_transition\";\n        variable_2 : \"nokit_variable\";"]
    message {arc_of $path small_inv Y A}
} -result {icdot::compare: cell_rise of small_inv from A to Y has a variable nokit_variable that the comparison does not know}

test compare-two-tables {two tables for one arc and kind are an error} -body {
    set extra "            timing () \{
                related_pin : \"A\";
                cell_rise (\"del_2_2\") \{
                    index_1 (\"0.0, 0.2\");
                    index_2 (\"0.0, 0.2\");
                    values (\"0.0, 1.0\", \"10.0, 11.0\");
                \}
            \}
"
    set path [variant two_arcs "            internal_power () \{" "$extra            internal_power () \{"]
    message {arc_of $path small_inv Y A}
} -result {icdot::compare: small_inv has 2 cell_rise tables from A to Y}

test compare-missing-energy {a delay edge without its energy table is an error} -body {
    set path [variant no_fall_power {fall_power ("energy_2_2")} {nokit_power ("energy_2_2")}]
    message {arc_of $path small_inv Y A}
} -result {icdot::compare: small_inv has no fall_power from A to Y}

puts "compare: the report script"

test compare-script-missing {a missing Liberty file stops the script and writes nothing} -body {
    set dir [file join $::root build test compare_script]
    file delete -force $dir
    file mkdir $dir
    set status [catch {exec tclsh [file join $::root scripts hd_compare.tcl] [file join $dir out.rst] \
        [file join $dir nokit.lib] $small} output]
    list $status [string match "*cannot read*nokit.lib*" $output] [file exists [file join $dir out.rst]]
} -result {1 1 0}

test compare-script-cell-missing {an icdot file without a compared cell stops the script} -body {
    set dir [file join $::root build test compare_script]
    set status [catch {exec tclsh [file join $::root scripts hd_compare.tcl] [file join $dir out.rst] \
        $small $small} output]
    list $status [string match "*has no cell icdot_*" $output] [file exists [file join $dir out.rst]]
} -result {1 1 0}

test compare-script-current {the committed tables are those the committed Liberty files give} -body {
    set dir [file join $::root build test compare_script]
    file mkdir $dir
    exec tclsh [file join $::root scripts hd_compare.tcl] [file join $dir current.rst] \
        [file join $::root lib icdot__tt_025C_1v80.lib] [file join $::root lib icdot__ss_100C_1v60.lib]
    expr {[icdot::read_file [file join $dir current.rst]] eq [icdot::read_file [file join $::root doc hd_comparison.rst]]}
} -result 1

cleanupTests
