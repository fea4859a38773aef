# icdot::verify

package require json

# Abutment items name rows, not cells, and every row holds every cell, so
# all abutment items are printed.
proc icdot::verify {cell args} {
    variable config
    set command icdot::verify
    set root [project_root $command $cell $args]

    set checks {drc lvs lef abutment original}
    set log [file join $root build log $cell verify.log]
    file mkdir [file dirname $log]
    puts "$cell: signoff run --only [join $checks ,]"
    set status [catch {
        exec sh -c {cd "$1" && exec signoff run "$2" --only "$3"} verify $root $config [join $checks ,] >& $log
    }]
    set output [read_file $log]
    set last [lindex [split [string trim $output] \n] end]
    if {![regexp {^SIGNOFF (PASS|PARTIAL|OPEN|FAIL|ERROR)} $last -> verdict]} {
        fail $command "signoff printed no verdict (log $log)"
    }

    set report [file join $root build signoff icdot report.json]
    if {![file exists $report]} {
        fail $command "signoff wrote no report (log $log)"
    }
    set checked [dict get [json::json2dict [read_file $report]] checks]
    set failed 0
    set printed 0
    foreach check $checks {
        if {![dict exists $checked $check]} {
            fail $command "the report has no $check check (log $log)"
        }
        foreach item [dict get $checked $check items] {
            set name [dict get $item name]
            set text [dict get $item text]
            set mine [expr {$name eq $cell || [string match $cell/* $name]}]
            if {!$mine && $check ne "abutment"} {
                continue
            }
            set itemstatus [dict get $item status]
            puts [format "  %-4s %-9s %s: %s" $itemstatus $check $name $text]
            incr printed
            if {$itemstatus ne "pass"} {
                incr failed
            }
        }
    }
    if {$printed == 0} {
        fail $command "the report has no item of $cell (log $log)"
    }
    puts "$cell: $printed items, $failed not passed; $last"
    if {$failed || $verdict eq "ERROR"} {
        fail $command "$cell is not clean"
    }
    return $cell
}
