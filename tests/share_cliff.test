# icdot_dao21_1 share margin study

source [file join [file dirname [file normalize [info script]]] common.tcl]

set report [file join $::root reports dao21_share_cliff.md]
set script [file join $::root scripts dao21_share_cliff.tcl]

puts "share cliff: the report against the extracted netlist"

test share-cliff-current {the report measured the extracted netlist as it is now} -body {
    regexp {MD5 ([0-9A-F]+)} [icdot::read_file $report] -> recorded
    expr {$recorded eq [icdot::netlist_digest [file join $::root build extracted icdot_dao21_1.spice]]}
} -result 1

# The margin falls by about 0.15 V for each fF, so the first failing
# value at each corner lies past the margin with nothing added divided by
# 0.15 V/fF, less 0.1 V of the limit, to within a factor of 2.
test share-cliff-plausible {each corner's smallest failing value agrees with the margin's slope to within a factor of 2} -body {
    set rows 0
    set bad {}
    foreach {match margin failing} [regexp -all -inline -line {^\| (?:tt|ss) \| -?\d+ \| (\S+) \| \S+ \| (\S+) \|} [icdot::read_file $report]] {
        incr rows
        set estimate [expr {($margin - 0.1) / 0.15}]
        if {$failing < $estimate / 2 || $failing > $estimate * 2} {
            lappend bad $failing
        }
    }
    list $rows $bad
} -result {4 {}}

puts "share cliff: missing input"

test share-cliff-missing {a missing extracted netlist stops the script and writes nothing} -body {
    set dir [file join $::root build test share_cliff]
    file delete -force $dir
    file mkdir $dir
    set status [catch {exec tclsh $script [file join $dir nokit.spice] [file join $dir report.md]} output]
    list $status [string match "*no extracted netlist*" $output] [file exists [file join $dir report.md]]
} -result {1 1 0}

cleanupTests
