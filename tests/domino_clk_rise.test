# Domino CLK to Z rise at a slow CLK edge against a second deck

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join [file dirname [file normalize [info script]]] domino_common.tcl]

# The text of one cell's group in a Liberty file
proc cell_group {text cell} {
    set at [string first "cell (\"$cell\") \{" $text]
    if {$at < 0} {
        error "no cell $cell"
    }
    set end [string first "\n    cell (" $text [expr {$at + 1}]]
    return [string range $text $at [expr {$end < 0 ? "end" : $end}]]
}

# The side state of the largest delay, the first of equals, from a dict
# of state to {delay transition}
proc slowest_state {figures} {
    set best ""
    dict for {state values} $figures {
        if {$best eq "" || [lindex $values 0] > [lindex [dict get $figures $best] 0]} {
            set best $state
        }
    }
    if {$best eq ""} {
        error "no side states"
    }
    return $best
}

# A Liberty figure agrees with the deck's within 5% or 2 ps, in ns.
proc agrees {liberty deck} {
    foreach value [list $liberty $deck] {
        if {![string is double -strict $value]} {
            error "'$value' is not a figure"
        }
    }
    expr {abs($liberty - $deck) <= max(0.05 * abs($deck), 0.002)}
}

test clk-rise-agrees-inside {5% and 2 ps bounds, with a case just past each} -body {
    list [agrees 0.1049 0.1] [agrees 0.1051 0.1] [agrees 0.0951 0.1] [agrees 0.0949 0.1] \
        [agrees 0.0319 0.030] [agrees 0.0321 0.030] [agrees 0.0281 0.030] [agrees 0.0279 0.030]
} -result {1 0 1 0 1 0 1 0}

test clk-rise-agrees-garbled {a figure that is not a number fails} -body {
    message {agrees 0.1 failed}
} -result {'failed' is not a figure}

test clk-rise-slowest-both-orders {the slowest state wins in either order} -body {
    list [slowest_state {A {0.2 0.05} B {0.3 0.04}}] [slowest_state {B {0.3 0.04} A {0.2 0.05}}]
} -result {B B}

test clk-rise-slowest-empty {no side states fails} -body {
    message {slowest_state {}}
} -result {no side states}

test clk-rise-missing-figure {a run that prints no delay fails} -body {
    message {icdot::spice::value {{transition = 5.0e-11}} delay}
} -match glob -result {*printed 0 values of delay*}

# The CLK side states that make Z rise, as the characterisation takes
# them: each minimal state and every input high.
set cells {
    icdot_dor4_1 {
        bench dor4_clk_rise.spice pins {a b c d}
        states {A {1 0 0 0} B {0 1 0 0} C {0 0 1 0} D {0 0 0 1} A+B+C+D {1 1 1 1}}
    }
    icdot_dao21_1 {
        bench dao21_clk_rise.spice pins {a1 a2 b1}
        states {A1+A2 {1 1 0} B1 {0 0 1} A1+A2+B1 {1 1 1}}
    }
}
set files {
    tt icdot__tt_025C_1v80.lib
    ss icdot__ss_100C_1v60.lib
}

dict for {corner file} $files {
    set path [file join $::root lib $file]
    if {![file exists $path]} {
        error "no $path"
    }
    set text [icdot::read_file $path]
    dict for {cell setup} $cells {
        set group [pin_group [cell_group $text $cell] Z {related_pin : "CLK";}]
        set liberty_delay [lindex [table_rows $group cell_rise] end 0]
        set liberty_transition [lindex [table_rows $group rise_transition] end 0]
        set load [lindex [regexp -inline {index_2 \("([^,"]*)} $group] 1]
        if {![string is double -strict $load]} {
            error "no load index in the CLK to Z group of $cell"
        }

        puts "clk rise: $cell at $corner, CLK 1.5 ns, Z $load pF, side inputs settled before CLK"
        set figures {}
        dict for {state levels} [dict get $setup states] {
            set params "ramp={1.5n/0.6} load=${load}p"
            foreach pin [dict get $setup pins] level $levels {
                append params " $pin=$level"
            }
            set lines [run_deck $cell [file join $::root benches [dict get $setup bench]] $params $corner]
            set delay [expr {[icdot::spice::value $lines delay] * 1e9}]
            set transition [expr {[icdot::spice::value $lines transition] * 1e9}]
            dict set figures $state [list $delay $transition]
            puts [format "clk rise:   %-9s delay %.4f ns, transition %.4f ns" $state $delay $transition]
        }
        set state [slowest_state $figures]
        lassign [dict get $figures $state] delay transition
        puts [format "clk rise: $cell $corner slowest %s, Liberty delay %.4f ns, transition %.4f ns" \
            $state $liberty_delay $liberty_transition]

        test clk-rise-delay-$cell-$corner "$cell $corner CLK to Z cell_rise at 1.5 ns agrees with the deck within 5% or 2 ps" -body {
            agrees $liberty_delay $delay
        } -result 1

        test clk-rise-transition-$cell-$corner "$cell $corner CLK to Z rise_transition at 1.5 ns agrees with the deck within 5% or 2 ps" -body {
            agrees $liberty_transition $transition
        } -result 1
    }
}

cleanupTests
