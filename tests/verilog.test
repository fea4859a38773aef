# Verilog models in Icarus

source [file join [file dirname [file normalize [info script]]] common.tcl]

puts "verilog: dor4, dao21 and clock inverter models under iverilog"

test verilog-models {the models pass their testbench in every build} -body {
    set status [catch {exec bash [file join $::root tests verilog run_model.sh] dor4_model_tb cells/icdot_dor4_1/icdot_dor4_1.v cells/icdot_clkinv_2/icdot_clkinv_2.v 2>@1} output]
    puts $output
    list $status [lindex [split [string trim $output] \n] end]
} -result {0 {ALL PASSED}}

test verilog-dao21-model {the dao21 model passes its testbench in every build} -body {
    set status [catch {exec bash [file join $::root tests verilog run_model.sh] dao21_model_tb cells/icdot_dao21_1/icdot_dao21_1.v 2>@1} output]
    puts $output
    list $status [lindex [split [string trim $output] \n] end]
} -result {0 {ALL PASSED}}

cleanupTests
