# Errors from bad input and broken tools

source [file join [file dirname [file normalize [info script]]] common.tcl]

# Run a script with PATH set as given. auto_execok keeps what it found
# under the old PATH, so its cache is cleared on the way in and out.
proc with_path {path script} {
    set saved $::env(PATH)
    set ::env(PATH) $path
    array unset ::auto_execs
    try {
        uplevel 1 $script
    } finally {
        set ::env(PATH) $saved
        array unset ::auto_execs
    }
}

proc lines {text} {
    llength [split [string trim $text] \n]
}

set stand_in [file join $::cases spice stand-in]
set merged_tt [file join build lib icdot__tt_025C_1v80.lib]

puts "errors: ngspice ending during a command"

test spice-exit-status {ngspice that exits during a transient is one line naming the command, the status and its last line} -body {
    with_path "$stand_in:$::env(PATH)" {
        set session [icdot::spice::start [file join $::root build test stand_in_status] "* stand-in\n.end\n"]
        set result [message {icdot::spice::send $session "tran 1p 10n"}]
        icdot::spice::stop $session
    }
    list [lines $result] $result
} -match glob -result {1 {icdot: ngspice exited with status 3 during 'tran 1p 10n' after printing 'Error: stand-in transient stopped' (log */build/test/stand_in_status/session.log)}}

test spice-killed {ngspice killed during a transient is one line naming the command and the signal} -body {
    with_path "$stand_in:$::env(PATH)" {
        set session [icdot::spice::start [file join $::root build test stand_in_killed] "* stand-in killed\n.end\n"]
        set result [message {icdot::spice::send $session "tran 1p 10n"}]
        icdot::spice::stop $session
    }
    list [lines $result] $result
} -match glob -result {1 {icdot: ngspice was killed by signal SIGKILL during 'tran 1p 10n' (log */session.log)}}

test spice-ended-log {the log of a session that ended holds the partial line ngspice printed} -body {
    string match {*Doing analysis at TEMP = 27.000000*} \
        [icdot::read_file [file join $::root build test stand_in_killed session.log]]
} -result 1

puts "errors: make char without an extracted netlist"

# Every output is present and newer than its inputs, as after an earlier
# run, and the extracted netlist of icdot_clkinv_2 is missing. ICDOT=false
# makes any recipe that runs fail at once instead of characterising.
test make-missing-extracted {make char stops with the missing netlist and keeps the old Liberty file} -body {
    set dir [scratch make_missing_extracted {}]
    file copy [file join $::root Makefile] $dir
    set cells [icdot::cells $dir]
    foreach cell $cells {
        if {$cell ne "icdot_clkinv_2"} {
            icdot::write_file [file join $dir build extracted $cell.spice] "* $cell\n"
        }
    }
    after 20
    foreach cell $cells {
        foreach corner {tt ss} {
            icdot::write_file [file join $dir build lib $corner $cell.lib] "old $cell $corner\n"
        }
    }
    after 20
    foreach path [list $merged_tt [file join build lib icdot__ss_100C_1v60.lib]] {
        icdot::write_file [file join $dir $path] "old merged\n"
    }
    foreach cell $cells {
        icdot::write_file [file join $dir build verilog $cell.v] "// old\n"
    }
    set status [catch {exec env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL \
        make --no-print-directory -C $dir char ICDOT=false} output]
    list $status [lines $output] $output [icdot::read_file [file join $dir build lib tt icdot_clkinv_2.lib]]
} -match glob -result {1 1 {*No rule to make target 'build/extracted/icdot_clkinv_2.spice', needed by 'build/lib/tt/icdot_clkinv_2.lib'*} {old icdot_clkinv_2 tt
}}

cleanupTests
