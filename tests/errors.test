# Errors from bad input and broken tools

source [file join [file dirname [file normalize [info script]]] common.tcl]

# Run the command line in its own tclsh with changes to its environment
# (arguments of env) and return its exit status and output.
proc cli {environment args} {
    set status [catch {exec env {*}$environment [info nameofexecutable] \
        [file join $::root tcl icdot cli.tcl] {*}$args} output options]
    set code 0
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set code [lindex $code 2]
        }
    }
    return [list $code [string trim $output]]
}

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

# a scratch project whose configuration lists only the given cell
proc one_cell {name cell} {
    set dir [scratch $name $cell]
    edit [file join $dir signoff icdot.toml] \
        {cells = ["icdot_clkinv_2", "icdot_dor4_1", "icdot_dao21_1", "icdot_dfxtp_1"]} "cells = \[\"$cell\"\]"
    return $dir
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

puts "errors: merging per-cell Liberty files"

test merge-valid {a valid one-cell Liberty file merges} -body {
    set dir [one_cell merge_valid icdot_clkinv_2]
    file mkdir [file join $dir build lib tt]
    file copy [file join $::cases liberty icdot_clkinv_2.lib] [file join $dir build lib tt]
    set text [icdot::read_file [icdot::char -merge -corner tt -root $dir]]
    list [regexp -all {\n    cell \("icdot_clkinv_2"\) \{} $text] [string match "*0.0204, 0.0457*" $text]
} -result {1 1}

test merge-garbled-number {a figure that is not a number stops the merge, and the old merged file stays} -body {
    set dir [one_cell merge_garbled icdot_clkinv_2]
    file mkdir [file join $dir build lib tt]
    file copy [file join $::cases liberty garbled_number.lib] [file join $dir build lib tt icdot_clkinv_2.lib]
    icdot::write_file [file join $dir $merged_tt] "old merged\n"
    lassign [cli {} char -merge -corner tt -root $dir] status output
    list $status [lines $output] $output [icdot::read_file [file join $dir $merged_tt]] \
        [glob -nocomplain -directory [file join $dir build lib] *.partial]
} -match glob -result {1 1 {icdot::char: */build/lib/tt/icdot_clkinv_2.lib: line 109: values figure '0.04S7' is not a number} {old merged
} {}}

test merge-missing-brace {a group without its closing brace stops the merge, and nothing is written} -body {
    set dir [one_cell merge_brace icdot_clkinv_2]
    file mkdir [file join $dir build lib tt]
    file copy [file join $::cases liberty missing_brace.lib] [file join $dir build lib tt icdot_clkinv_2.lib]
    lassign [cli {} char -merge -corner tt -root $dir] status output
    list $status [lines $output] $output [glob -nocomplain -tails -directory [file join $dir build lib] *]
} -match glob -result {1 1 {icdot::char: */icdot_clkinv_2.lib: unbalanced braces, the library group of line 2 is not closed} tt}

test merge-wrong-cell {a file that holds another cell stops the merge} -body {
    set dir [one_cell merge_wrong_cell icdot_dor4_1]
    file mkdir [file join $dir build lib tt]
    file copy [file join $::cases liberty icdot_clkinv_2.lib] [file join $dir build lib tt icdot_dor4_1.lib]
    list [message {icdot::char -merge -corner tt -root $dir}] [file exists [file join $dir $merged_tt]]
} -match glob -result {{icdot::char: */icdot_dor4_1.lib: the cell group is icdot_clkinv_2, not icdot_dor4_1} 0}

test merge-wrong-kit {the merge refuses a configuration of another kit, and nothing is written} -body {
    set dir [one_cell merge_wrong_kit icdot_clkinv_2]
    edit [file join $dir signoff icdot.limits.toml] {kit = "sky130"} {kit = "nokit"}
    file mkdir [file join $dir build lib tt]
    file copy [file join $::cases liberty icdot_clkinv_2.lib] [file join $dir build lib tt]
    lassign [cli {} char -merge -corner tt -root $dir] status output
    list $status $output [file exists [file join $dir $merged_tt]]
} -result {1 {icdot::char: kit nokit is not supported (the library is drawn for sky130)} 0}

puts "errors: PDK_ROOT not set"

test pdk-unset-load {the package loads without PDK_ROOT} -body {
    exec env -u PDK_ROOT [info nameofexecutable] << \
        "lappend auto_path [list [file join $::root tcl]]; package require icdot; puts \[package present icdot\]"
} -result 0.1

test pdk-unset-commands {each command that needs the kit fails in one line without PDK_ROOT, and writes nothing} -body {
    set dir [scratch pdk_unset icdot_clkinv_2]
    set results {}
    foreach arguments {{build icdot_clkinv_2} {netlist icdot_clkinv_2} {char icdot_clkinv_2 -corner tt}} {
        lappend results [cli {-u PDK_ROOT} {*}$arguments -root $dir]
    }
    list $results [file exists [file join $dir build]]
} -result {{{1 {icdot::build: PDK_ROOT is not set}} {1 {icdot::netlist: PDK_ROOT is not set}} {1 {icdot::char: PDK_ROOT is not set}}} 0}

puts "errors: ngspice not on PATH"

# A folder with sh and stdbuf only stands for a machine without ngspice.
set tools [file join $::root build test no_ngspice]
file delete -force $tools
file mkdir $tools
foreach tool {sh stdbuf} {
    file link -symbolic [file join $tools $tool] [lindex [auto_execok $tool] 0]
}

test ngspice-missing {a session without ngspice on PATH says so, and char writes nothing} -body {
    set session_dir [file join $::root build test no_ngspice_session]
    file delete -force $session_dir
    set started [with_path $tools {message {icdot::spice::start $session_dir "* x\n.end\n"}}]
    set dir [scratch no_ngspice icdot_clkinv_2]
    list $started [file exists $session_dir] [cli [list PATH=$tools] char icdot_clkinv_2 -corner tt -root $dir] \
        [file exists [file join $dir build]]
} -result {{icdot: ngspice is not on PATH} 0 {1 {icdot::char: ngspice is not on PATH}} 0}

puts "errors: a build folder that cannot be written"

# The tests run as root, where a read-only folder is still written, so a
# regular file where a folder belongs stands for a folder that cannot be
# written.
test unwritable-build {a file named build fails the command in one line that names it} -body {
    set dir [scratch unwritable_build icdot_clkinv_2]
    icdot::write_file [file join $dir build] "not a folder\n"
    list {*}[cli {} netlist icdot_clkinv_2 -root $dir] [icdot::read_file [file join $dir build]]
} -match glob -result {1 {icdot::netlist: can't create directory "*/unwritable_build/build": file already exists} {not a folder
}}

test unwritable-output {an output folder that is a file fails the command in one line that names it} -body {
    set dir [scratch unwritable_output icdot_clkinv_2]
    file mkdir [file join $dir build lib tt]
    file copy [file join $::cases liberty icdot_clkinv_2.lib] [file join $dir build lib tt]
    icdot::write_file [file join $dir build verilog] "not a folder\n"
    list [message {icdot::verilog icdot_clkinv_2 -root $dir}] [file isfile [file join $dir build verilog]]
} -match glob -result {{icdot::verilog: can't create directory "*/build/verilog": file already exists} 1}

test unwritable-merged {a merged Liberty path that is a folder fails the merge in one line} -body {
    set dir [one_cell unwritable_merged icdot_clkinv_2]
    file mkdir [file join $dir build lib tt] [file join $dir $merged_tt]
    file copy [file join $::cases liberty icdot_clkinv_2.lib] [file join $dir build lib tt]
    list [message {icdot::char -merge -corner tt -root $dir}] [glob -nocomplain -directory [file join $dir $merged_tt] *]
} -match glob -result {{icdot::char: couldn't write "*/build/lib/icdot__tt_025C_1v80.lib": it is a folder} {}}

cleanupTests
