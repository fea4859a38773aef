# Timing checks in the Verilog views

source [file join [file dirname [file normalize [info script]]] common.tcl]

set cells {icdot_clkinv_2 icdot_dor4_1 icdot_dao21_1 icdot_dfxtp_1}
set slew 0.122474

# A scratch project whose tt Liberty files are the hand-made ones of
# tests/cases/verilog.
proc checks_project {name} {
    set dir [scratch $name $::cells]
    file mkdir [file join $dir build lib tt]
    foreach cell $::cells {
        file copy [file join $::cases verilog $cell.lib] [file join $dir build lib tt $cell.lib]
    }
    return $dir
}

# Every constraint table of a Liberty file, read line by line, as a dict
# of {pin timing_type table} -> {index_1 index_2 rows}.
proc constraint_tables {path} {
    set tables {}
    set pin ""
    set type ""
    set kind ""
    set values ""
    foreach line [split [icdot::read_file $path] \n] {
        if {[regexp {^        pin \("(\w+)"\)} $line -> pin]} {
            set type ""
        } elseif {[regexp {timing_type : "(\w+)";} $line -> type]} {
        } elseif {[regexp {^\s+(rise_constraint|fall_constraint) \(} $line -> kind]} {
            set table [dict create index_1 {} index_2 {} rows {}]
        } elseif {$kind ne "" && [regexp {^\s+(index_1|index_2) \("([^"]*)"\);} $line -> name list]} {
            dict set table $name [split [string map {" " ""} $list] ,]
        } elseif {$kind ne "" && [regexp {values \(|^\s+"} $line]} {
            append values $line
            if {[regexp {\);\s*$} $line]} {
                dict set table rows [lmap {match row} [regexp -all -inline {"([^"]*)"} $values] {split [string map {" " ""} $row] ,}]
                dict set tables [list $pin $type $kind] $table
                set kind ""
                set values ""
            }
        }
    }
    return $tables
}

# linear between the neighbours of the slew on one index
proc at_slew {index values} {
    foreach low [lrange $index 0 end-1] high [lrange $index 1 end] low_value [lrange $values 0 end-1] high_value [lrange $values 1 end] {
        if {$::slew >= $low && $::slew <= $high} {
            return [expr {$low_value + ($::slew - $low) / ($high - $low) * ($high_value - $low_value)}]
        }
    }
    error "$::slew is outside $index"
}

# the Liberty value of one limit, every slew index taken at the slew
proc expected {tables pin type kind} {
    set key [list $pin $type $kind]
    if {![dict exists $tables $key]} {
        error "no $kind of $type on $pin in the Liberty file"
    }
    set table [dict get $tables $key]
    if {[llength [dict get $table index_2]] == 0} {
        return [at_slew [dict get $table index_1] [lindex [dict get $table rows] 0]]
    }
    set column [lmap row [dict get $table rows] {at_slew [dict get $table index_2] $row}]
    return [at_slew [dict get $table index_1] $column]
}

# Each timing check of a view, as {check values...}. A line of the
# specify block that is neither a path nor a known check is an error.
proc view_checks {path} {
    set text [icdot::read_file $path]
    if {![regexp {\n    specify\n(.*?)\n    endspecify\n} $text -> block]} {
        error "no specify block in $path"
    }
    set number {(-?[0-9]+\.[0-9]{3})}
    set checks {}
    foreach line [split $block \n] {
        if {[regexp {^        \(\w+ => \w+\) = \([0-9.]+, [0-9.]+\);$} $line]} {
            continue
        }
        if {[regexp "^        \\\$setuphold\\(posedge CLK, (posedge|negedge) (\\w+), $number, $number, notifier\\);$" $line -> edge pin setup hold]} {
            lappend checks [list setuphold $edge $pin $setup $hold]
        } elseif {[regexp "^        \\\$setup\\(negedge (\\w+), posedge CLK, $number, notifier\\);$" $line -> pin setup]} {
            lappend checks [list setup negedge $pin $setup]
        } elseif {[regexp "^        \\\$width\\((posedge|negedge) CLK, $number, 0, notifier\\);$" $line -> edge width]} {
            lappend checks [list width $edge CLK $width]
        } else {
            error "unparsed line in the specify block of $path: $line"
        }
    }
    return $checks
}

# Each limit of a view against its Liberty value, as a list of the
# differences larger than the rounding to 1 ps.
proc mismatches {view lib} {
    set tables [constraint_tables $lib]
    set wrong {}
    foreach check [view_checks $view] {
        set values [lassign $check name edge pin]
        set kind [expr {$edge eq "posedge" ? "rise_constraint" : "fall_constraint"}]
        switch $name {
            setuphold {set wanted [list [expected $tables $pin setup_rising $kind] [expected $tables $pin hold_rising $kind]]}
            setup {set wanted [list [expected $tables $pin non_seq_setup_rising fall_constraint]]}
            width {set wanted [list [expected $tables CLK min_pulse_width $kind]]}
        }
        foreach value $values limit $wanted {
            if {abs($value - $limit) > 0.0005 + 1e-9} {
                lappend wrong "$check: $value against [format %.4f $limit]"
            }
        }
    }
    return $wrong
}

puts "timing checks: hand-made Liberty files"

test cases-generated {the hand-made Liberty files are what their generator writes} -body {
    set dir [file join $::root build test timing_checks_cases]
    file delete -force $dir
    exec [info nameofexecutable] [file join $::cases verilog liberty.tcl] $dir
    lmap cell $cells {expr {[icdot::read_file [file join $dir $cell.lib]] eq [icdot::read_file [file join $::cases verilog $cell.lib]]}}
} -result {1 1 1 1}

puts "timing checks: views from the hand-made Liberty files"

set project [checks_project timing_checks]
foreach cell $cells {
    icdot::verilog $cell -root $project
}
proc view {cell} {
    return [file join $::project build verilog $cell.v]
}
proc lib {cell} {
    return [file join $::project build lib tt $cell.lib]
}

test checks-dfxtp {the flip-flop has a setuphold per D edge and a width per CLK level} -body {
    lmap check [view_checks [view icdot_dfxtp_1]] {lrange $check 0 2}
} -result {{setuphold posedge D} {setuphold negedge D} {width posedge CLK} {width negedge CLK}}

test checks-dor4 {the domino gate has a setup per falling input and a width per CLK level} -body {
    lmap check [view_checks [view icdot_dor4_1]] {lrange $check 0 2}
} -result {{setup negedge A} {setup negedge B} {setup negedge C} {setup negedge D} {width posedge CLK} {width negedge CLK}}

test checks-dao21 {the AND-OR has a setup per falling input and a width per CLK level, each its tt Liberty value} -body {
    list [lmap check [view_checks [view icdot_dao21_1]] {lrange $check 0 2}] [mismatches [view icdot_dao21_1] [lib icdot_dao21_1]]
} -result {{{setup negedge A1} {setup negedge A2} {setup negedge B1} {width posedge CLK} {width negedge CLK}} {}}

test checks-clkinv {the clock inverter, whose Liberty file has no constraint group, gets no check} -body {
    list [view_checks [view icdot_clkinv_2]] [regexp {notifier} [icdot::read_file [view icdot_clkinv_2]]]
} -result {{} 0}

test limits-dfxtp {every flip-flop limit is its tt Liberty value at a 0.1225 ns slew} -body {
    mismatches [view icdot_dfxtp_1] [lib icdot_dfxtp_1]
} -result {}

test limits-dor4 {every domino limit is its tt Liberty value at a 0.1225 ns slew} -body {
    mismatches [view icdot_dor4_1] [lib icdot_dor4_1]
} -result {}

# setup_rising rise_constraint rows 0.094 0.191 and 0.010 0.096 over the
# first two entries of both indexes, a share of 0.2295 along each
test limit-by-hand {the setup of a rising D is 0.096 ns, worked by hand from its table} -body {
    lindex [view_checks [view icdot_dfxtp_1]] 0 3
} -result 0.096

puts "timing checks: Liberty files that cannot give a limit"

test missing-width {a flip-flop without its min_pulse_width group is an error naming the group} -body {
    set dir [checks_project timing_checks_width]
    set path [file join $dir build lib tt icdot_dfxtp_1.lib]
    edit $path {timing_type : "min_pulse_width";} {timing_type : "minimum_period";}
    message {icdot::verilog icdot_dfxtp_1 -root $dir}
} -match glob -result {icdot::verilog: */icdot_dfxtp_1.lib has no min_pulse_width group on pin CLK}

test missing-non-sequential {a domino input without its non_seq_setup_rising group is an error naming the group} -body {
    set dir [checks_project timing_checks_non_sequential]
    set path [file join $dir build lib tt icdot_dor4_1.lib]
    set text [icdot::read_file $path]
    set at [string first {pin ("C")} $text]
    set from [string first "\n            timing () \{" $text $at]
    set to [string first "\n            \}" $text $from]
    icdot::write_file $path [string range $text 0 $from-1][string range $text $to+14 end]
    message {icdot::verilog icdot_dor4_1 -root $dir}
} -match glob -result {icdot::verilog: */icdot_dor4_1.lib has no non_seq_setup_rising group on pin C}

test missing-table {a setup group without the fall table of a falling D is an error naming it} -body {
    set dir [checks_project timing_checks_table]
    set path [file join $dir build lib tt icdot_dfxtp_1.lib]
    set text [icdot::read_file $path]
    set at [string first {timing_type : "setup_rising";} $text]
    set from [string first "fall_constraint" $text $at]
    icdot::write_file $path [string replace $text $from $from+14 fall_constraintX]
    message {icdot::verilog icdot_dfxtp_1 -root $dir}
} -match glob -result {icdot::verilog: the setup_rising group on pin D in */icdot_dfxtp_1.lib has no fall_constraint table}

test garbled-value {a garbled constraint value is an error naming it} -body {
    set dir [checks_project timing_checks_garbled]
    edit [file join $dir build lib tt icdot_dfxtp_1.lib] {"0.094, 0.191, 0.25"} {"0.094, 0.1q1, 0.25"}
    message {icdot::verilog icdot_dfxtp_1 -root $dir}
} -match glob -result {icdot::verilog: the rise_constraint table of the setup_rising group on pin D in */icdot_dfxtp_1.lib holds '0.1q1' in values, which is not a number}

test short-row {a constraint row with a value missing is an error} -body {
    set dir [checks_project timing_checks_short]
    edit [file join $dir build lib tt icdot_dfxtp_1.lib] {"0.094, 0.191, 0.25"} {"0.094, 0.191"}
    message {icdot::verilog icdot_dfxtp_1 -root $dir}
} -match glob -result {icdot::verilog: the rise_constraint table of the setup_rising group on pin D in */icdot_dfxtp_1.lib has a row of 2 values for 3 index_2 values}

test slew-outside {an index that does not span the slew is an error} -body {
    set dir [checks_project timing_checks_outside]
    set path [file join $dir build lib tt icdot_dor4_1.lib]
    set text [icdot::read_file $path]
    set at [string first {timing_type : "min_pulse_width";} $text]
    set from [string first {index_1 ("0.01, 0.5, 1.5");} $text $at]
    icdot::write_file $path [string replace $text $from $from+28 {index_1 ("0.2, 0.5, 1.5");}]
    message {icdot::verilog icdot_dor4_1 -root $dir}
} -match glob -result {icdot::verilog: the rise_constraint table of the min_pulse_width group on pin CLK in */icdot_dor4_1.lib has an index from 0.2 to 1.5, which does not span 0.122474 ns}

test no-notifier {constraint groups for a model without a notifier are an error} -body {
    set dir [checks_project timing_checks_notifier]
    edit [file join $dir cells icdot_dfxtp_1 icdot_dfxtp_1.v] "    reg notifier;\n" ""
    message {icdot::verilog icdot_dfxtp_1 -root $dir}
} -match glob -result {icdot::verilog: */icdot_dfxtp_1.lib has setup_rising, hold_rising, min_pulse_width groups, and */icdot_dfxtp_1.v has no notifier for their timing checks}

puts "timing checks: notifiers in Icarus"

test notifier-dfxtp {a toggled notifier makes Q and QN unknown until the next rising CLK} -body {
    set status [catch {exec bash [file join $::root tests verilog run_model.sh] dfxtp_notifier_tb \
        [file join build test timing_checks build verilog icdot_dfxtp_1.v] 2>@1} output]
    puts $output
    list $status [lindex [split [string trim $output] \n] end]
} -result {0 {ALL PASSED}}

test notifier-dor4 {a toggled notifier makes Z unknown until CLK falls} -body {
    set status [catch {exec bash [file join $::root tests verilog run_model.sh] dor4_notifier_tb \
        [file join build test timing_checks build verilog icdot_dor4_1.v] 2>@1} output]
    puts $output
    list $status [lindex [split [string trim $output] \n] end]
} -result {0 {ALL PASSED}}

cleanupTests
