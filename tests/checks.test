# Configuration reader and output checks

source [file join [file dirname [file normalize [info script]]] common.tcl]

puts "checks: the configuration's cells and kit"

# the configuration's cells line, quoted as it stands
proc cells_line {cells} {
    return "cells = \[[join [lmap cell $cells {string cat \" $cell \"}] {, }]\]"
}

test cells-order {cells come in the configuration's order} -body {
    set dir [scratch cells_order {}]
    set cells [icdot::cells $::root]
    edit [file join $dir signoff icdot.toml] [cells_line $cells] [cells_line [lreverse $cells]]
    expr {[icdot::cells $dir] eq [lreverse $cells] && [llength $cells] > 1}
} -result 1

test cells-missing-list {a configuration without a cells list is refused} -body {
    set dir [scratch cells_missing {}]
    edit [file join $dir signoff icdot.toml] {cells = [} {cell_list = [}
    message {icdot::cells $dir}
} -match glob -result {icdot: no cells list under \[library\] in *}

test cells-empty-list {an empty cells list is refused} -body {
    set dir [scratch cells_empty {}]
    edit [file join $dir signoff icdot.toml] [cells_line [icdot::cells $::root]] {cells = []}
    message {icdot::cells $dir}
} -match glob -result {icdot: the cells list in * is empty}

test cells-no-configuration {a missing configuration is refused} -body {
    set dir [scratch no_configuration {}]
    file delete [file join $dir signoff icdot.toml]
    message {icdot::cells $dir}
} -match glob -result {icdot: no configuration *}

test kit-missing-include {a missing included limits file is refused} -body {
    set dir [scratch kit_missing_include {}]
    file delete [file join $dir signoff icdot.limits.toml]
    message {icdot::kit $dir}
} -match glob -result {icdot: * includes *, which is missing}

test kit-none {a configuration that names no kit is refused} -body {
    set dir [scratch kit_none {}]
    edit [file join $dir signoff icdot.limits.toml] {kit = "sky130"} {}
    message {icdot::kit $dir}
} -match glob -result {icdot: * names no single kit}

test kit-sky130 {the project's kit is sky130} -body {
    icdot::kit $::root
} -result sky130

puts "checks: options"

test options-defaults {defaults stand where no option is given} -body {
    icdot::options test {-b 3} {-a 1 -b 2}
} -result {-a 1 -b 3}

test options-unknown {an unknown option names the known ones} -body {
    message {icdot::options test {-c 3} {-a 1 -b 2}}
} -result {test: unknown option -c (expected -a, -b)}

puts "checks: netlist ports and device counts"

test ports-continued {ports on continuation lines are read} -body {
    icdot::subckt_ports [file join $::cases checks continued.spice] icdot_dor4_1
} -result {CLK A B C D VGND VNB VPB VPWR Z}

test ports-other-cell {another cell's netlist has no ports of this cell} -body {
    icdot::subckt_ports [file join $::cases checks continued.spice] icdot_clkinv_2
} -result {}

test netlist-short {a netlist with a device fewer than the schematic fails} -body {
    message {icdot::check_netlist test icdot_clkinv_2 [file join $::root cells icdot_clkinv_2 icdot_clkinv_2.sch] [file join $::cases checks short.spice]}
} -match glob -result {test: * has 4 devices, the schematic draws 5}

test netlist-missing {a missing netlist fails} -body {
    message {icdot::check_netlist test icdot_clkinv_2 [file join $::root cells icdot_clkinv_2 icdot_clkinv_2.sch] [file join $::cases checks none.spice]}
} -result {test: xschem wrote no netlist for icdot_clkinv_2}

test netlist-other-cell {a netlist of another cell fails} -body {
    message {icdot::check_netlist test icdot_clkinv_2 [file join $::root cells icdot_clkinv_2 icdot_clkinv_2.sch] [file join $::cases checks continued.spice]}
} -match glob -result {test: * has no .subckt icdot_clkinv_2}

puts "checks: LEF size and pins"

set ports {A VGND VNB VPB VPWR Y}

test lef-good {the committed LEF of icdot_clkinv_2 passes} -body {
    icdot::check_lef test icdot_clkinv_2 [file join $::cases checks good.lef] $ports
} -result {}

test lef-tall {a LEF two rows high fails} -body {
    message {icdot::check_lef test icdot_clkinv_2 [file join $::cases checks tall.lef] $ports}
} -match glob -result {test: * has no macro icdot_clkinv_2 on a 2.72 um row}

test lef-missing-pin {a LEF without the output pin fails} -body {
    message {icdot::check_lef test icdot_clkinv_2 [file join $::cases checks no_y.lef] $ports}
} -match glob -result {test: * has pins A VGND VNB VPB VPWR, the schematic has ports A VGND VNB VPB VPWR Y}

test lef-extra-pin {a LEF with a pin the schematic lacks fails} -body {
    message {icdot::check_lef test icdot_clkinv_2 [file join $::cases checks good.lef] {A VGND VNB VPB VPWR}}
} -match glob -result {test: * has pins A VGND VNB VPB VPWR Y, *}

test lef-other-macro {a LEF of another cell fails} -body {
    message {icdot::check_lef test icdot_dor4_1 [file join $::cases checks good.lef] $ports}
} -match glob -result {test: * has no macro icdot_dor4_1 *}

test lef-missing {a missing LEF fails} -body {
    message {icdot::check_lef test icdot_clkinv_2 [file join $::cases checks none.lef] $ports}
} -match glob -result {test: no LEF *}

cleanupTests
