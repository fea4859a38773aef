# icdot test runner

# Runs every tests/*.test file in its own tclsh, prints each file's
# output as the file ends, and ends with 'N passed, N failed'. A failing test
# named in tests/misses.txt is a listed miss: it counts as failed but
# does not fail the run. A file that crashes or prints no totals fails.

set here [file dirname [file normalize [info script]]]
set misses {}
set handle [open [file join $here misses.txt] r]
foreach line [split [read $handle] \n] {
    set line [string trim $line]
    if {$line ne "" && ![string match #* $line]} {
        lappend misses [lindex $line 0]
    }
}
close $handle

set passed 0
set failed 0
set unlisted {}
set broken {}
set files [lsort [glob -nocomplain -directory $here *.test]]
if {[llength $files] == 0} {
    puts "no test files in $here"
    exit 1
}

# Files run side by side, ICDOT_TEST_JOBS at a time (default 2). Each
# file's output is printed whole when it ends, so that files never mix.
set jobs 2
if {[info exists env(ICDOT_TEST_JOBS)]} {
    set jobs $env(ICDOT_TEST_JOBS)
}
if {![string is integer -strict $jobs] || $jobs < 1} {
    puts "ICDOT_TEST_JOBS must be a whole number of at least 1, not '$jobs'"
    exit 1
}

proc judge {name output} {
    global passed failed unlisted broken misses
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        lappend broken $name
        incr failed
        return
    }
    incr passed $pass
    incr failed $fail
    foreach {match test} [regexp -all -inline -line {^==== (\S+) FAILED} $output] {
        if {$test ni $misses} {
            lappend unlisted $test
        }
    }
    if {[regexp -all -line {^==== \S+ FAILED} $output] != $fail} {
        lappend broken $name
    }
}

proc start {file} {
    global running started
    set name [file tail $file]
    set channel [open |[list [info nameofexecutable] $file 2>@1] r]
    fconfigure $channel -blocking 0
    dict set running $channel [dict create name $name output "" start [clock milliseconds]]
    puts "started $name"
    fileevent $channel readable [list collect $channel]
}

proc collect {channel} {
    global running finished
    dict with running $channel {
        append output [read $channel]
    }
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    catch {close $channel}
    set entry [dict get $running $channel]
    dict unset running $channel
    set seconds [expr {([clock milliseconds] - [dict get $entry start]) / 1000.0}]
    puts "---- [dict get $entry name] ([format %.0f $seconds] s)"
    puts [string trimright [dict get $entry output]]
    judge [dict get $entry name] [dict get $entry output]
    set finished 1
}

set running {}
set queue $files
while {[llength $queue] || [dict size $running]} {
    while {[llength $queue] && [dict size $running] < $jobs} {
        start [lindex $queue 0]
        set queue [lrange $queue 1 end]
    }
    vwait finished
}

puts ""
foreach test $misses {
    puts "listed miss: $test"
}
foreach test $unlisted {
    puts "FAILED: $test"
}
foreach name $broken {
    puts "BROKEN: $name printed no complete totals"
}
set line "$passed passed, $failed failed"
file mkdir [file join [file dirname $here] build test]
set handle [open [file join [file dirname $here] build test summary.txt] w]
puts $handle $line
close $handle
puts $line
exit [expr {[llength $unlisted] + [llength $broken] > 0 || $passed == 0}]
