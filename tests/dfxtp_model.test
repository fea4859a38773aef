# D flip-flop model in Icarus

source [file join [file dirname [file normalize [info script]]] common.tcl]

puts "dfxtp_model: flip-flop model under iverilog"

test dfxtp-model {the flip-flop model passes its testbench in every build} -body {
    set status [catch {exec bash [file join $::root tests verilog run_model.sh] dfxtp_model_tb cells/icdot_dfxtp_1/icdot_dfxtp_1.v 2>@1} output]
    puts $output
    list $status [lindex [split [string trim $output] \n] end]
} -result {0 {ALL PASSED}}

cleanupTests
