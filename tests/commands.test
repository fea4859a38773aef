# icdot::build and icdot::verify

source [file join [file dirname [file normalize [info script]]] common.tcl]

puts "commands: option and name errors"

test build-unknown-cell {an unknown cell is refused} -body {
    message {icdot::build icdot_nocell_1}
} -match glob -result {icdot::build: unknown cell icdot_nocell_1 (the library has *)}

test build-unknown-option {an unknown option is refused} -body {
    message {icdot::build icdot_clkinv_2 -corner tt}
} -match glob -result {icdot::build: unknown option -corner *}

test build-option-without-value {an option needs a value} -body {
    message {icdot::build icdot_clkinv_2 -root}
} -result {icdot::build: option -root needs a value}

test verify-unknown-cell {an unknown cell is refused} -body {
    message {icdot::verify icdot_nocell_1}
} -match glob -result {icdot::verify: unknown cell icdot_nocell_1 *}

test verify-unknown-option {an unknown option is refused} -body {
    message {icdot::verify icdot_clkinv_2 -fast 1}
} -match glob -result {icdot::verify: unknown option -fast *}

test cli-unknown-command {the command line refuses an unknown command in one line} -body {
    set status [catch {exec tclsh [file join $::root tcl icdot cli.tcl] paint icdot_clkinv_2} output]
    list $status [llength [split [string trim $output] \n]] $output
} -match glob -result {1 1 {icdot: unknown command 'paint'*}}

test cli-exit-status {a failing command exits non-zero with one line} -body {
    set status [catch {exec tclsh [file join $::root tcl icdot cli.tcl] build icdot_nocell_1} output]
    list $status [llength [split [string trim $output] \n]]
} -result {1 1}

puts "commands: a configuration of another kit"

test build-wrong-kit {a configuration for a kit other than sky130 is refused} -body {
    set dir [scratch wrong_kit icdot_clkinv_2]
    edit [file join $dir signoff icdot.limits.toml] {kit = "sky130"} {kit = "nokit"}
    message {icdot::build icdot_clkinv_2 -root $dir}
} -result {icdot::build: kit nokit is not supported (the library is drawn for sky130)}

puts "commands: broken layouts fail the build"

test build-missing-mag {a missing .mag fails even without a paint script} -body {
    set dir [scratch missing_mag icdot_clkinv_2]
    file delete [file join $dir cells icdot_clkinv_2 icdot_clkinv_2.mag]
    file delete [file join $dir cells icdot_clkinv_2 layout.tcl]
    message {icdot::build icdot_clkinv_2 -root $dir}
} -match glob -result {icdot::build: no layout */cells/icdot_clkinv_2/icdot_clkinv_2.mag}

test build-missing-mag-painted {a missing .mag fails when its paint script works} -body {
    set dir [scratch missing_mag_painted icdot_clkinv_2]
    file delete [file join $dir cells icdot_clkinv_2 icdot_clkinv_2.mag]
    message {icdot::build icdot_clkinv_2 -root $dir}
} -match glob -result {icdot::build: no layout */icdot_clkinv_2.mag}

test build-raising-layout {a paint script that raises a Tcl error fails the build} -body {
    set dir [scratch raising_layout icdot_clkinv_2]
    file copy -force [file join $::cases build raising_layout.tcl] [file join $dir cells icdot_clkinv_2 layout.tcl]
    list [message {icdot::build icdot_clkinv_2 -root $dir}] \
        [string match "*deliberate error*" [icdot::read_file [file join $dir build log icdot_clkinv_2 paint.log]]]
} -match glob -result {{icdot::build: painting icdot_clkinv_2 *} 1}

test build-garbled-mag {a .mag that Magic cannot read fails the build} -body {
    set dir [scratch garbled_mag icdot_clkinv_2]
    file delete [file join $dir cells icdot_clkinv_2 layout.tcl]
    file copy -force [file join $::cases build garbled.mag] [file join $dir cells icdot_clkinv_2 icdot_clkinv_2.mag]
    message {icdot::build icdot_clkinv_2 -root $dir}
} -match glob -result {icdot::build: writing GDS and LEF of icdot_clkinv_2 failed *}

test build-stale-mag {a .mag that its paint script no longer paints fails the build} -body {
    set dir [scratch stale_mag icdot_clkinv_2]
    edit [file join $dir cells icdot_clkinv_2 layout.tcl] {rect locali 0.145 0.765 0.36 1.275} {rect locali 0.145 0.765 0.40 1.275}
    message {icdot::build icdot_clkinv_2 -root $dir}
} -match glob -result {icdot::build: * differs from what cells/icdot_clkinv_2/layout.tcl paints (make layouts)}

puts "commands: broken schematics fail the build"

test build-missing-schematic {a missing schematic fails the build} -body {
    set dir [scratch missing_schematic icdot_clkinv_2]
    file delete [file join $dir cells icdot_clkinv_2 icdot_clkinv_2.sch]
    message {icdot::build icdot_clkinv_2 -root $dir}
} -match glob -result {icdot::build: no schematic *}

test build-dropped-device {a device whose symbol xschem cannot find fails the build} -body {
    set dir [scratch dropped_device icdot_clkinv_2]
    set path [file join $dir cells icdot_clkinv_2 icdot_clkinv_2.sch]
    set text [icdot::read_file $path]
    regsub {C \{sky130_fd_pr/nfet_01v8\.sym\}} $text {C {sky130_fd_pr/nfet_nokit.sym}} text
    icdot::write_file $path $text
    message {icdot::build icdot_clkinv_2 -root $dir}
} -match glob -result {icdot::build: * has 4 devices, the schematic draws 5}

puts "commands: netlisting a cell that is not drawn"

test netlist-unknown-cell {a cell folder without a schematic is refused} -body {
    message {icdot::netlist icdot_nocell_1}
} -match glob -result {icdot::netlist: unknown cell icdot_nocell_1 (the schematics are *)}

test netlist-undrawn {a cell that is not in the configuration netlists} -body {
    set dir [scratch undrawn icdot_dfxtp_1]
    edit [file join $dir signoff icdot.toml] {, "icdot_dfxtp_1"} {}
    icdot::netlist icdot_dfxtp_1 -root $dir
    set netlist [file join $dir build netlist icdot_dfxtp_1.spice]
    list [icdot::subckt_ports $netlist icdot_dfxtp_1] [dict size [icdot::devices $netlist]] \
        [message {icdot::build icdot_dfxtp_1 -root $dir}]
} -match glob -result {{CLK D VGND VNB VPB VPWR Q QN} 24 {icdot::build: unknown cell icdot_dfxtp_1 *}}

puts "commands: a clean build writes only under build/"

test build-clean {a clean cell builds, and only build/ changes} -body {
    set dir [scratch clean icdot_clkinv_2]
    set before [lsort [glob -directory $dir -tails *]]
    icdot::build icdot_clkinv_2 -root $dir
    set after [lsort [glob -directory $dir -tails *]]
    list $before $after \
        [file exists [file join $dir build gds icdot_clkinv_2.gds]] \
        [file exists [file join $dir build lef icdot_clkinv_2.lef]] \
        [file exists [file join $dir build extracted icdot_clkinv_2.spice]]
} -result {{cells signoff} {build cells signoff} 1 1 1}

cleanupTests
