# OpenSTA on the domino chain

source [file join [file dirname [file normalize [info script]]] common.tcl]

# the committed Liberty files, as a user reads them
set liberty [file join $::root lib]
set corners {tt tt_025C_1v80 ss ss_100C_1v60}

# Runs sta on a chain of tests/cases/sta (chain.v by default) with one
# SDC case and one corner, the non-sequential setup report taken at the
# given input of the domino gate, and returns its output split into the
# sections that the script marks. A failed run, a warning, an error or a
# missing section is an error.
proc sta_run {case corner {design chain} {pin A}} {
    set dir [file join $::root build test sta]
    file mkdir $dir
    set lib [file join $::liberty icdot__[dict get $::corners $corner].lib]
    set name [expr {$design eq "chain" ? $case : "$design.$case"}]
    set script [file join $dir $name.$corner.tcl]
    set sections {non_seq_setup violators}
    set lines [list \
        "read_liberty $lib" \
        "read_verilog [file join $::cases sta $design.v]" \
        "link_design chain" \
        "read_sdc [file join $::cases sta $case.sdc]" \
        "puts \"REPORT non_seq_setup\"" \
        "report_checks -path_delay max -fall_to \[get_pins gate/$pin\] -format full_clock_expanded -digits 3" \
        "puts \"REPORT violators\"" \
        "report_check_types -violators -format end -digits 3" \
        "puts \"END\""]
    icdot::write_file $script [join $lines \n]\n
    set log [file join $dir $name.$corner.log]
    set status [catch {exec sta -no_splash -exit $script 2>@1} output]
    icdot::write_file $log $output
    if {$status} {
        error "sta failed on $case at $corner (log $log)"
    }
    foreach line [split $output \n] {
        if {[regexp {^(Warning|Error)} $line]} {
            error "sta printed '$line' on $case at $corner (log $log)"
        }
    }
    set found {}
    set name ""
    foreach line [split $output \n] {
        if {[regexp {^REPORT (\w+)$} $line -> name]} {
            dict set found $name {}
        } elseif {$line eq "END"} {
            set name END
            dict set found END {}
        } elseif {$name ne "" && $name ne "END"} {
            dict lappend found $name $line
        }
    }
    foreach name [concat $sections END] {
        if {![dict exists $found $name]} {
            error "sta printed no $name section on $case at $corner (log $log)"
        }
    }
    return $found
}

# The non-sequential setup check of an input of the domino gate (A by
# default), as a dict of arrival, setup, slack and verdict.
proc non_seq_setup {lines {pin A}} {
    set number {(-?[0-9]+\.[0-9]+)}
    set check {}
    foreach line $lines {
        if {[regexp "^\\s*$number\\s+$number v gate/$pin \\(icdot_\\w+\\)$" $line -> delay time]} {
            dict set check arrival $time
        } elseif {[regexp "^\\s*$number\\s+$number\\s+library non-sequential setup time$" $line -> setup time]} {
            dict set check setup $setup
        } elseif {[regexp "^\\s*$number\\s+slack \\((VIOLATED|MET)\\)$" $line -> slack verdict]} {
            dict set check slack $slack
            dict set check verdict $verdict
        }
    }
    foreach name {arrival setup slack} {
        if {![dict exists $check $name]} {
            error "no non-sequential setup check of a falling gate/$pin in the report"
        }
    }
    if {([dict get $check slack] < 0) != ([dict get $check verdict] eq "VIOLATED")} {
        error "slack [dict get $check slack] is printed as [dict get $check verdict]"
    }
    return $check
}

# The violations of report_check_types, each as {pin_or_endpoint level}
# where level is high or low for a pulse width and empty otherwise. Every
# line must be one that the report is known to print.
proc violations {lines} {
    set found {}
    set number {-?[0-9]+\.[0-9]+}
    foreach line $lines {
        if {[string trim $line] eq "" || $line eq "No paths found."
            || [regexp {^(max|min)_delay/(setup|hold) group \w+$} $line]
            || [regexp {^\s+Required\s+Actual$} $line]
            || [regexp {^(Endpoint\s+Delay|Pin\s+Width)\s+\w+\s+Slack$} $line]
            || [regexp {^-+$} $line]} {
            continue
        }
        if {[regexp "^(\\S+)(?: \\((high|low)\\)| \\(\\w+\\))?\\s+$number\\s+$number\\s+$number \\(VIOLATED\\)$" $line -> pin level]} {
            lappend found [list $pin $level]
            continue
        }
        error "unparsed line in the check report: $line"
    }
    return $found
}

puts "sta: Liberty files from $liberty"

foreach corner {tt ss} {
    puts "sta: late input A at $corner"
    test sta-late-$corner "a falling A 0.4 ns after CLK rises violates its non-sequential setup at $corner" -body {
        set report [sta_run late $corner]
        set check [non_seq_setup [dict get $report non_seq_setup]]
        puts "late at $corner: $check"
        list [dict get $check verdict] [expr {[dict get $check arrival] > 0}] \
            [expr {[list gate/A {}] in [violations [dict get $report violators]]}]
    } -result {VIOLATED 1 1}

    puts "sta: legal input A at $corner"
    test sta-legal-$corner "a falling A 3 ns before CLK rises meets every check at $corner" -body {
        set report [sta_run legal $corner]
        set check [non_seq_setup [dict get $report non_seq_setup]]
        puts "legal at $corner: $check"
        list [dict get $check verdict] [violations [dict get $report violators]]
    } -result {MET {}}

    foreach {case level} {high_short high low_short low} {
        puts "sta: CLK $level for 0.1 ns at $corner"
        test sta-$case-$corner "CLK $level for 0.1 ns violates the pulse width of every CLK pin at $corner" -body {
            set report [sta_run $case $corner]
            lsort [violations [dict get $report violators]]
        } -result [list [list capture/CLK $level] [list gate/CLK $level] [list launch/CLK $level]]
    }
}

puts "sta: late input A1 of icdot_dao21_1 at tt"
test sta-dao21-late-tt "a falling A1 0.4 ns after CLK rises violates its non-sequential setup on icdot_dao21_1" -body {
    set report [sta_run late tt chain_dao21 A1]
    set check [non_seq_setup [dict get $report non_seq_setup] A1]
    puts "dao21 late at tt: $check"
    list [dict get $check verdict] [expr {[list gate/A1 {}] in [violations [dict get $report violators]]}]
} -result {VIOLATED 1}

puts "sta: runs that must not pass"

test sta-no-check {a design without the domino clock prints no non-sequential setup check, which is an error} -body {
    set report [sta_run no_clock tt]
    non_seq_setup [dict get $report non_seq_setup]
} -returnCodes error -result {no non-sequential setup check of a falling gate/A in the report}

test sta-failed {a run whose Liberty file is missing fails} -body {
    set saved $liberty
    set liberty [file join $::root build test sta missing]
    try {
        sta_run no_clock tt
    } finally {
        set liberty $saved
    }
} -returnCodes error -match glob -result {sta failed on no_clock at tt (log */build/test/sta/no_clock.tt.log)}

test sta-unparsed {a report line of an unknown form is an error} -body {
    violations [list "gate/A (icdot_dor4_1)  -0.072  0.400  -0.472 (VIOLATED)" "gate/A something new"]
} -returnCodes error -result {unparsed line in the check report: gate/A something new}

cleanupTests
