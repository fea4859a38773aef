# Synthesis onto the committed Liberty

source [file join [file dirname [file normalize [info script]]] common.tcl]

set kit [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]
set library [file join $::root lib icdot__tt_025C_1v80.lib]

# Cell groups of a Liberty file, as name -> 1 when the group says dont_use.
proc dont_use {path} {
    set text [icdot::read_file $path]
    set result {}
    foreach {match name} [regexp -all -inline {\n    cell \("([^"]+)"\)} $text] {
        set start [string first "cell (\"$name\")" $text]
        set end [string first "\n    cell (" $text [expr {$start + 1}]]
        set body [string range $text $start [expr {$end < 0 ? "end" : $end}]]
        dict set result $name [regexp {\n        dont_use : true;} $body]
    }
    return $result
}

# Yosys on tests/cases/synth/counter.v with the flip-flops mapped from one
# Liberty file and the logic from the kit's and that file. Returns the
# cell counts of the mapped netlist.
proc synthesise {flops} {
    set dir [file join $::root build test synth]
    file mkdir $dir
    set report [file join $dir stat.txt]
    file delete $report
    set script [join [list \
        "read_verilog [file join $::root tests cases synth counter.v]" \
        "synth -top counter -flatten" \
        "dfflibmap -liberty $flops" \
        "abc -liberty $::kit -liberty $flops" \
        "opt_clean" \
        "tee -o $report stat"] "; "]
    set status [catch {exec yosys -q -p $script 2>@1} output]
    icdot::write_file [file join $dir yosys.log] $output
    if {$status} {
        set reason [lsearch -inline -regexp [split $output \n] {^ERROR}]
        error "yosys failed: [expr {$reason ne "" ? $reason : [lindex [split [string trim $output] \n] end]}]"
    }
    set counts {}
    foreach {match count cell} [regexp -all -inline -line {^\s+(\d+)\s+(\S+)$} [icdot::read_file $report]] {
        dict set counts $cell $count
    }
    return $counts
}

puts "synth: dont_use in the committed Liberty files"

test synth-dont-use {only the domino cells carry dont_use, at both corners} -body {
    set result {}
    foreach path [lsort [glob [file join $::root lib icdot__*.lib]]] {
        dict for {cell flag} [dont_use $path] {
            set kind [dict get [dict get $icdot::char::recipes $cell] kind]
            if {$flag != ($kind eq "domino")} {
                lappend result "$cell in [file tail $path]: dont_use $flag"
            }
        }
    }
    set result
} -result {}

puts "synth: a counter mapped onto icdot_dfxtp_1 alone"

set counts [message {synthesise $library}]
puts "synth: $counts"

test synth-flops {every register bit of the counter is an icdot_dfxtp_1} -body {
    expr {[dict exists $counts icdot_dfxtp_1] ? [dict get $counts icdot_dfxtp_1] : $counts}
} -result 5

test synth-no-other-flop {no unmapped flip-flop and no domino cell remain} -body {
    expr {[dict exists $counts icdot_dfxtp_1] ? [lsort [dict keys [dict filter $counts key {$_*} icdot_dor*]]] : $counts}
} -result {}

test synth-refused {a Liberty file whose flip-flop says dont_use maps no register} -body {
    set text [icdot::read_file $library]
    set copy [file join $::root build test synth dont_use.lib]
    icdot::write_file $copy [regsub {(cell \("icdot_dfxtp_1"\) \{\n        area : [^\n]*\n)} $text "\\1        dont_use : true;\n"]
    message {synthesise $copy}
} -match glob -result {yosys failed: *not supported*}

cleanupTests
