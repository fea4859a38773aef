# Characterisation logic and the Liberty writer

source [file join [file dirname [file normalize [info script]]] common.tcl]

puts "char: functions and side states"

test evaluate-or {the domino function evaluates with CLK and one input} -body {
    list [icdot::char::evaluate "(CLK&(A|B|C|D))" {CLK 1 A 0 B 1 C 0 D 0}] \
        [icdot::char::evaluate "(CLK&(A|B|C|D))" {CLK 0 A 1 B 1 C 1 D 1}]
} -result {1 0}

test evaluate-names {a name that contains another pin's name is substituted whole} -body {
    icdot::char::evaluate "(CLK&(A1&A2|B1))" {CLK 1 A1 1 A2 0 B1 1}
} -result 1

test evaluate-missing {a pin without a value is an error} -body {
    message {icdot::char::evaluate "(CLK&(A|B))" {CLK 1 A 0}}
} -match glob -result {icdot: function (CLK&(A|B)) has a pin without a value*}

test minimal-or4 {an OR4 evaluates true with any one input} -body {
    icdot::char::minimal {A B C D} {apply {{high} {expr {[llength $high] > 0}}}}
} -result {D C B A}

test minimal-ao21 {AND-OR evaluates true with B1 alone and with A1 and A2} -body {
    icdot::char::minimal {A1 A2 B1} {apply {{high} {
        icdot::char::evaluate "(CLK&(A1&A2|B1))" [icdot::char::assignment {A1 A2 B1} $high {CLK 1}]
    }}}
} -result {B1 {A1 A2}}

test minimal-none {a function never true gives no side state} -body {
    icdot::char::minimal {A B} {apply {{high} {return 0}}}
} -result {}

test states-dor4 {each OR4 input is sensitised with the others low} -body {
    dict get [icdot::char::domino_states [dict get $icdot::char::recipes icdot_dor4_1]] inputs
} -result {A {{}} B {{}} C {{}} D {{}}}

test states-dao21 {A1 needs A2, A2 needs A1, and B1 takes every state with the stack off} -body {
    set states [icdot::char::domino_states [dict get $icdot::char::recipes icdot_dao21_1]]
    list [dict get $states clock] [dict get $states inputs]
} -result {{B1 {A1 A2} {A1 A2 B1}} {A1 A2 A2 A1 B1 {{} A2 A1}}}

puts "char: picking the slowest side state"

test slowest-first {the slowest entry wins when it comes first} -body {
    icdot::char::slowest {{0.20 0.05 1} {0.10 0.04 2}}
} -result {0.20 0.05 1}

test slowest-last {the slowest entry wins when it comes last} -body {
    icdot::char::slowest {{0.10 0.04 2} {0.20 0.05 1}}
} -result {0.20 0.05 1}

test slowest-equal {of equal delays the first entry is kept} -body {
    icdot::char::slowest {{0.10 0.04 2} {0.10 0.05 1}}
} -result {0.10 0.04 2}

test rows-chunk {a flat list of 2 x 3 values makes two rows} -body {
    icdot::char::rows {1 2 3 4 5 6} 3
} -result {{1 2 3} {4 5 6}}

puts "char: the Liberty writer"

test corner-names {corner names follow the hd convention} -body {
    lmap corner {tt ss ss_cold} {icdot::liberty::corner_name $corner}
} -result {tt_025C_1v80 ss_100C_1v60 ss_n040C_1v60}

test number-garbled {a value that is not a number stops the writer} -body {
    message {icdot::liberty::number 0.1x}
} -result {icdot: Liberty value '0.1x' is not a number}

test table-rows {a table with a missing row stops the writer} -body {
    message {icdot::liberty::table 0 cell_rise del_1_7_7 {0.01 0.1} {0.001 0.002} {{1 2}}}
} -result {icdot: cell_rise has 1 rows for 2 index values}

test table-columns {a row with a missing value stops the writer} -body {
    message {icdot::liberty::table 0 cell_rise del_1_7_7 {0.01 0.1} {0.001 0.002} {{1 2} {3}}}
} -result {icdot: cell_rise has a row of 1 values for 2 index values}

test capacitance-greatest {the pin capacitance is the greater of rise and fall, in both orders} -body {
    set cell [dict create name test_cell area 1 function "(!A)" output Y slews {0.01} loads {0.001} \
        leakage {!A 1 A 3} arcs {} inputs {A {0.002 0.003}}]
    set first [regexp -inline {capacitance : [0-9.e-]+} [icdot::liberty::cell $cell]]
    dict set cell inputs {A {0.003 0.002}}
    list $first [regexp -inline {capacitance : [0-9.e-]+} [icdot::liberty::cell $cell]] \
        [regexp -inline {cell_leakage_power : [0-9.e-]+} [icdot::liberty::cell $cell]]
} -result {{{capacitance : 0.003}} {{capacitance : 0.003}} {{cell_leakage_power : 2}}}

test flop-group {a flip-flop group holds its ff, clock pin, constraint tables and both outputs} -body {
    set tables {cell_rise {{0.3}} rise_transition {{0.05}} cell_fall {{0.2}} fall_transition {{0.04}} rise_power {{0.01}} fall_power {{0.01}}}
    set cell [dict create name test_flop area 26 slews {0.1} loads {0.005} leakage {CLK 1} \
        inputs {CLK {0.002 0.002} D {0.001 0.001}} ff {CLK D} clocks {CLK} \
        constraints [list [dict create pin D related CLK type setup_rising index_1 {0.01 1.5} index_2 {0.01 1.5} \
            tables {rise_constraint {{0.1 0.2} {0.3 0.4}} fall_constraint {{0.1 0.2} {0.3 0.4}}}]] \
        outputs [list [dict create name Q function IQ arcs [list [dict create pin CLK sense non_unate type rising_edge tables $tables]]] \
            [dict create name QN function IQN arcs [list [dict create pin CLK sense non_unate type rising_edge tables $tables]]]]]
    set text [icdot::liberty::cell $cell]
    list [regexp {ff \("IQ", "IQN"\) \{\s*clocked_on : "CLK";\s*next_state : "D";} $text] \
        [regexp {pin \("CLK"\) \{[^\}]*clock : true;} $text] \
        [regexp {timing_type : "setup_rising";\s*rise_constraint \("vio_3_3_1"\)} $text] \
        [regexp -all {timing_type : "rising_edge";} $text] \
        [regexp {pin \("QN"\) \{\s*direction : "output";\s*function : "IQN";} $text]
} -result {1 1 1 2 1}

test read-one-table {the reader returns one table's rows, not those of the tables after it} -body {
    set text [icdot::read_file [file join $::root lib icdot__tt_025C_1v80.lib]]
    set table [icdot::liberty::read $text A cell_rise]
    list [llength [dict get $table rows]] [llength [dict get $table index_1]]
} -result {7 7}

test setup-hold-report {the committed setup and hold report is the one the committed Liberty gives} -body {
    set out [file join $::root build test setup_hold.md]
    exec tclsh [file join $::root scripts constraints_report.tcl] $out \
        [file join $::root lib icdot__tt_025C_1v80.lib] [file join $::root lib icdot__ss_100C_1v60.lib]
    expr {[icdot::read_file $out] eq [icdot::read_file [file join $::root reports setup_hold.md]]}
} -result 1

test group-garbled {a file without a cell group stops the merge} -body {
    message {icdot::liberty::group icdot::char x.lib "library (x) \{\n\}\n" x}
} -result {icdot::char: x.lib: 0 cell groups, not one of x}

puts "char: commands"

test char-unknown-cell {an unknown cell is refused} -body {
    message {icdot::char icdot_nocell_1 -corner tt}
} -match glob -result {icdot::char: unknown cell icdot_nocell_1 *}

test char-unknown-corner {an unknown corner is refused} -body {
    message {icdot::char icdot_clkinv_2 -corner nokit_corner}
} -result {icdot::char: unknown corner 'nokit_corner' (expected tt or ss)}

test char-unknown-option {an unknown option is refused} -body {
    message {icdot::char icdot_clkinv_2 -corner tt -load 5f}
} -match glob -result {icdot::char: unknown option -load *}

test merge-missing {a merge with a cell not characterised is refused} -body {
    set dir [scratch merge_missing {}]
    message {icdot::char -merge -corner tt -root $dir}
} -match glob -result {icdot::char: no characterised icdot_clkinv_2 at tt *}

test merge-order {the merged file follows the configuration, whatever order the cells were made in} -body {
    set results {}
    set cells [icdot::cells $::root]
    foreach order [list $cells [lreverse $cells]] {
        set dir [scratch merge_[join $order _] {}]
        foreach cell $order {
            set text [icdot::liberty::merge tt [list "    cell (\"$cell\") \{\n    \}\n"]]
            icdot::write_file [file join $dir build lib tt $cell.lib] $text
            after 20
        }
        lappend results [icdot::read_file [icdot::char::merge $dir tt]]
    }
    list [expr {[lindex $results 0] eq [lindex $results 1]}] \
        [expr {[string first icdot_clkinv_2 [lindex $results 0]] < [string first icdot_dor4_1 [lindex $results 0]]}]
} -result {1 1}

test merge-no-recipe {a cell without a recipe is named and left out of the merge} -body {
    set dir [scratch merge_no_recipe {}]
    edit [file join $dir signoff icdot.toml] {cells = [} {cells = ["icdot_nokit_1", }
    foreach cell [icdot::cells $::root] {
        icdot::write_file [file join $dir build lib tt $cell.lib] [icdot::liberty::merge tt [list "    cell (\"$cell\") \{\n    \}\n"]]
    }
    set text [icdot::read_file [icdot::char::merge $dir tt]]
    list [string match *icdot_nokit_1* $text] [string match *icdot_dor4_1* $text]
} -result {0 1}

puts "char: specify delays"

test nearest-both-orders {the nearest index is found in either order of values} -body {
    list [icdot::verilog::nearest {0.0005 0.0046 0.014} 0.005] [icdot::verilog::nearest {0.014 0.0046 0.0005} 0.005]
} -result {1 1}

test verilog-missing-lib {a cell without a tt Liberty file has no Verilog view} -body {
    set dir [scratch verilog_missing icdot_clkinv_2]
    message {icdot::verilog icdot_clkinv_2 -root $dir}
} -match glob -result {icdot::verilog: no tt Liberty file *}

puts "char: the flip-flop's event energy"

set outputs {Q {function IQ} QN {function IQN}}

test split-capture-one {capturing 1 leaves out Q's load and splits the rest between Q and QN} -body {
    format %.4g [expr {[icdot::char::split_energy 1.8 40e-15 $outputs {Q 0.001 QN 0.0005} 1] * 1e15}]
} -result 18.38

test split-capture-zero {capturing 0 leaves out QN's load instead} -body {
    format %.4g [expr {[icdot::char::split_energy 1.8 40e-15 $outputs {Q 0.001 QN 0.0005} 0] * 1e15}]
} -result 19.19

test split-single-output {a flip-flop with Q alone keeps the whole event} -body {
    format %.4g [expr {[icdot::char::split_energy 1.8 40e-15 {Q {function IQ}} {Q 0.001} 1] * 1e15}]
} -result 36.76

puts "char: dont_use in the Liberty writer"

test writer-dont-use {a cell marked dont_use says so, and an unmarked one does not} -body {
    set cell [dict create name test_cell area 1 function "(!A)" output Y slews {0.01} loads {0.001} \
        leakage {!A 1 A 3} arcs {} inputs {A {0.002 0.003}}]
    set plain [regexp {dont_use} [icdot::liberty::cell $cell]]
    dict set cell dont_use 1
    list $plain [regexp -all {\n        dont_use : true;} [icdot::liberty::cell $cell]]
} -result {0 1}

puts "char: input energy, pulse widths and non-sequential constraints in the writer"

set base [dict create name test_cell area 1 function "(CLK&A)" output Z slews {0.01 0.1 1.5} loads {0.001} \
    leakage {!A 1 A 3} arcs {} inputs {CLK {0.002 0.002} A {0.001 0.001}} clocks {CLK}]

test writer-pin-power {an input's own energy is a one-index table per edge in its pin group} -body {
    set text [icdot::liberty::cell [dict replace $base pin_power {CLK {rise_power {0.01 0.02 0.03} fall_power {0.04 0.05 0.06}}}]]
    list [regexp {pin \("CLK"\) \{[^\}]*internal_power \(\) \{\s*rise_power \("power_inputs_1"\) \{\s*index_1 \("0.01, 0.1, 1.5"\);\s*values \("0.01, 0.02, 0.03"\);} $text] \
        [regexp {fall_power \("power_inputs_1"\) \{\s*index_1 \("0.01, 0.1, 1.5"\);\s*values \("0.04, 0.05, 0.06"\);} $text]
} -result {1 1}

test writer-pulse-width {a minimum pulse width is a one-index constraint group on CLK} -body {
    set width [dict create pin CLK related CLK type min_pulse_width index_1 {0.01 0.5 1.5} \
        tables {rise_constraint {0.2 0.9 2.5} fall_constraint {0.3 1.0 2.6}}]
    set text [icdot::liberty::cell [dict replace $base constraints [list $width]]]
    list [regexp {timing_type : "min_pulse_width";\s*rise_constraint \("constraint_3_0_1"\) \{\s*index_1 \("0.01, 0.5, 1.5"\);\s*values \("0.2, 0.9, 2.5"\);} $text] \
        [regexp {fall_constraint \("constraint_3_0_1"\) \{\s*index_1 \("0.01, 0.5, 1.5"\);\s*values \("0.3, 1, 2.6"\);} $text]
} -result {1 1}

test writer-non-sequential {a falling input's setup to CLK has its fall table alone} -body {
    set setup [dict create pin A related CLK type non_seq_setup_rising index_1 {0.01 0.5 1.5} index_2 {0.01 0.5 1.5} \
        tables {fall_constraint {{0.1 0.2 0.3} {0.1 0.2 0.3} {0.1 0.2 0.3}}}]
    set text [icdot::liberty::cell [dict replace $base constraints [list $setup]]]
    list [regexp {pin \("A"\) \{[^\}]*timing \(\) \{\s*related_pin : "CLK";\s*timing_type : "non_seq_setup_rising";\s*fall_constraint \("vio_3_3_1"\)} $text] \
        [regexp {non_seq_setup_rising";\s*rise_constraint} $text]
} -result {1 0}

test writer-short-row {a one-index table with a value missing stops the writer} -body {
    message {icdot::liberty::table 0 rise_power power_inputs_1 {0.01 0.1} {} {{1}}}
} -result {icdot: rise_power has 1 values for 2 index values}

cleanupTests
