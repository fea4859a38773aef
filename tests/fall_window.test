# Domino models against the transistors for an input falling after CLK

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join [file dirname [file normalize [info script]]] domino_common.tcl]

# The logic level of Z at the end of an evaluation on the extracted cell,
# from its highest level and its level just before CLK falls. A level
# between 10% and 90% of VDD is no logic level and stops the test.
proc cell_level {vdd peak end} {
    foreach value [list $peak $end] {
        if {![string is double -strict $value]} {
            error "'$value' is not a level"
        }
    }
    if {$peak < 0.1 * $vdd} {
        return 0
    }
    if {$end > 0.9 * $vdd} {
        return 1
    }
    error "Z peaks at $peak V and ends at $end V, no logic level"
}

# Z at the end of the evaluation and the warnings, from a model run
proc model_result {output} {
    set found [regexp -all -inline -line {^ZEND (\S+)$} $output]
    if {[llength $found] != 2 || [lindex $found 1] ni {0 1 x z}} {
        error "no Z level in the model run: $output"
    }
    if {![regexp -line {^DONE$} $output]} {
        error "the model run did not finish: $output"
    }
    return [dict create z [lindex $found 1] warnings [llength [regexp -all -inline -line {^WARNING: } $output]]]
}

# The model agrees with the cell when it gives the cell's level, or an
# unknown Z from a check that printed its warning.
proc agree {cell model} {
    set z [dict get $model z]
    expr {$z eq $cell || ($z eq "x" && [dict get $model warnings] > 0)}
}

test fall-window-level-low {Z below 10% of VDD throughout is 0, just above it no level} -body {
    list [cell_level 1.8 0.179 0.01] [message {cell_level 1.8 0.181 0.01}]
} -result {0 {Z peaks at 0.181 V and ends at 0.01 V, no logic level}}

test fall-window-level-high {Z ending above 90% of VDD is 1, just below it no level} -body {
    list [cell_level 1.8 1.8 1.621] [message {cell_level 1.8 1.8 1.619}]
} -result {1 {Z peaks at 1.8 V and ends at 1.619 V, no logic level}}

test fall-window-level-garbled {a level that is not a number stops the test} -body {
    message {cell_level 1.8 failed 0.01}
} -result {'failed' is not a level}

test fall-window-model-missing {a model run without its Z line stops the test} -body {
    message {model_result "DONE"}
} -result {no Z level in the model run: DONE}

test fall-window-agree {equal levels, or x with a warning, agree} -body {
    list [agree 0 {z 0 warnings 1}] [agree 0 {z 1 warnings 1}] [agree 1 {z 0 warnings 0}] \
        [agree 0 {z x warnings 1}] [agree 0 {z x warnings 0}]
} -result {1 0 0 1 0}

# the extracted cells, falling input and side state of each bench
set cells {
    icdot_dor4_1 {bench dor4_fall_window.spice define {}}
    icdot_dao21_1 {bench dao21_fall_window.spice define -DDAO21}
}
set runs {
    icdot_dor4_1 tt 20 icdot_dor4_1 tt 40 icdot_dor4_1 ss 20
    icdot_dao21_1 tt 20 icdot_dao21_1 ss 20
}

foreach {cell corner offset} $runs {
    set setup [dict get $cells $cell]
    set vdd [dict get [icdot::spice::corner $corner] vdd]
    set lines [run_deck $cell [file join $::root benches [dict get $setup bench]] "offset=${offset}p" $corner]
    set peak [icdot::spice::value $lines zpeak]
    set end [icdot::spice::value $lines zend]
    set level [cell_level $vdd $peak $end]
    puts "fall window: extracted $cell at $corner, input falling $offset ps after CLK: Z peaks at $peak V, ends at $end V, level $level"

    foreach model [list cells/$cell/$cell.v verilog/$cell.v] {
        set work [file join $::root build test fall_window]
        file mkdir $work
        set binary [file join $work $cell.vvp]
        exec iverilog -g2005 -Wall {*}[dict get $setup define] -DOFFSET=[format %.3f [expr {$offset / 1000.0}]] \
            -o $binary [file join $::root $model] [file join $::root tests verilog fall_window_tb.v] 2>@1
        set result [model_result [exec vvp -n $binary 2>@1]]
        puts "fall window: $model gives Z [dict get $result z] with [dict get $result warnings] warnings"

        test fall-window-$cell-$corner-$offset-[file dirname $model] "$model agrees with the extracted cell at $corner for an input falling $offset ps after CLK" -body {
            agree $level $result
        } -result 1
    }
}

cleanupTests
