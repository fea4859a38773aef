# Clock inverter crossing study

source [file join [file dirname [file normalize [info script]]] common.tcl]

puts "crossing: choosing the ratio"

set rows {
    {tt 2 1.20 0.40} {tt 3 1.25 0.45} {tt 4 1.30 0.50}
    {ss 2 1.10 0.20} {ss 3 1.15 0.30} {ss 4 1.20 0.28}
}
set vdds {tt 1.8 ss 1.6}

test choose-minimax {the ratio whose worse crossing over both corners is nearest vdd/2 wins} -body {
    lassign [icdot::crossing::choose $rows $vdds] ratio worst
    list $ratio [format %.2f $worst]
} -result {3 0.50}

test choose-order {the choice does not depend on the order of the rows} -body {
    lindex [icdot::crossing::choose [lreverse $rows] $vdds] 0
} -result 3

test choose-corner {a worse ss crossing moves the choice} -body {
    set changed [lreplace $rows 4 4 {ss 3 1.15 0.10}]
    list [lindex [icdot::crossing::choose $changed $vdds] 0] [lindex [icdot::crossing::choose [lreverse $changed] $vdds] 0]
} -result {4 4}

test choose-tie {of two equal ratios the smaller is chosen} -body {
    lindex [icdot::crossing::choose {{tt 5 1.3 0.5} {tt 2 1.3 0.5}} {tt 1.8}] 0
} -result 2

puts "crossing: the netlist variant"

test devices-continued {devices on continued lines are read with their sizes} -body {
    dict get [icdot::devices [file join $::cases checks clock.spice]] XCKP
} -result {pfet_01v8_hvt 1.47 0.15 Y A VPWR VPWR}

test variant-width {the clock pfet's width becomes ratio times the nfet's} -body {
    set path [file join $::root build test crossing variant.spice]
    set width [icdot::crossing::variant [file join $::cases checks clock.spice] $path]
    list $width [regexp -line {^XCKP .* W=\{ratio\*0.42\} nf=1 } [icdot::read_file $path]]
} -result {0.42 1}

test variant-missing {a netlist without a clock inverter is refused} -body {
    message {icdot::crossing::variant [file join $::cases checks continued.spice] [file join $::root build test crossing none.spice]}
} -match glob -result {icdot: * has no device XCKN}

cleanupTests
