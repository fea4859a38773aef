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

cleanupTests
