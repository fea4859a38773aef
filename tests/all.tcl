# icdot test runner

# Runs every tests/*.test file in its own tclsh, prints each file's
# counts as it goes and ends with 'N passed, N failed'. A failing test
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
foreach file $files {
    set name [file tail $file]
    puts "---- $name"
    set status [catch {exec [info nameofexecutable] $file 2>@1} output]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        lappend broken $name
        incr failed
        continue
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
