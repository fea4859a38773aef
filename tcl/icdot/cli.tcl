# icdot command line

lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
if {[catch {package require icdot} message]} {
    puts stderr "icdot: [lindex [split [string trim $message] \n] 0]"
    exit 1
}

set commands $icdot::commands
set command [lindex $argv 0]
if {$command ni $commands} {
    puts stderr "icdot: unknown command '$command' (expected [join $commands {, }])"
    exit 2
}
if {[llength $argv] < 2} {
    puts stderr "icdot: usage: $command CELL ?-option value ...?"
    exit 2
}
if {[catch {icdot::$command {*}[lrange $argv 1 end]} message]} {
    puts stderr $message
    exit 1
}
