# icdot::build

# views and extracted netlist of one cell
proc icdot::build {cell args} {
    set command icdot::build
    set root [project_root $command $cell $args]
    pdk $command

    set build [file join $root build]
    set logs [file join $build log $cell]
    set mag [file join $root cells $cell $cell.mag]
    variable library
    set here $library
    file delete -force $logs
    file mkdir $logs
    puts "$cell: build in $build"

    # painted layout equals the committed one
    set painter [file join $root cells $cell layout.tcl]
    if {[file exists $painter]} {
        set painted [file join $build paint $cell.mag]
        file delete $painted
        set seconds [magic $command "painting $cell" [file join $logs paint.log] \
            [file join $here paint.tcl] $root $cell [file dirname $painted]]
        if {![file exists $painted]} {
            fail $command "painting $cell wrote no layout (log [file join $logs paint.log])"
        }
        if {![file exists $mag]} {
            fail $command "no layout $mag"
        }
        if {[read_file $painted] ne [read_file $mag]} {
            fail $command "$mag differs from what cells/$cell/layout.tcl paints (make layouts)"
        }
        puts [format "%s: layout painted and compared, %.1f s" $cell $seconds]
    }
    if {![file exists $mag]} {
        fail $command "no layout $mag"
    }

    # schematic netlist
    set netlist [netlist_cell $command $root $cell $logs]

    # GDS and LEF
    set done [file join $logs magic.done]
    set gds [file join $build gds $cell.gds]
    set lef [file join $build lef $cell.lef]
    file delete $gds $lef
    set seconds [magic $command "writing GDS and LEF of $cell" [file join $logs magic.log] \
        [file join $here magic_build.tcl] $root $cell]
    if {![file exists $done]} {
        fail $command "Magic did not finish $cell (log [file join $logs magic.log])"
    }
    if {![file exists $gds] || [file size $gds] == 0} {
        fail $command "no GDS $gds"
    }
    check_lef $command $cell $lef [subckt_ports $netlist $cell]
    puts [format "%s: GDS and LEF written, %.1f s" $cell $seconds]

    # extracted netlist
    set extracted [file join $build extracted $cell.spice]
    file delete $extracted
    set seconds [run $command "extracting $cell" [file join $logs extract.log] \
        sh -c {cd "$1" && exec signoff extract signoff/icdot.toml "$2"} extract $root $cell]
    if {![file exists $extracted]} {
        fail $command "signoff extract wrote no $extracted"
    }
    if {[subckt_ports $extracted $cell] ne [subckt_ports $netlist $cell]} {
        fail $command "the extracted ports of $cell differ from the schematic's"
    }
    puts [format "%s: extracted, %.1f s" $cell $seconds]
    return $cell
}

# icdot::netlist CELL ?-root DIR?
# Netlists a cell's schematic into DIR/build/netlist. Unlike the other
# commands it takes any cell folder with a schematic, so that a cell is
# netlisted before it is drawn and listed in the configuration.
proc icdot::netlist {cell args} {
    variable home
    set command icdot::netlist
    set options [options $command $args [list -root $home]]
    set root [file normalize [dict get $options -root]]
    check_kit $command $root
    pdk $command
    set schematics [lsort [glob -nocomplain -directory [file join $root cells] -tails */*.sch]]
    set known [lmap path $schematics {file dirname $path}]
    if {$cell ni $known} {
        fail $command "unknown cell $cell (the schematics are [join $known {, }])"
    }
    set logs [file join $root build log $cell]
    file mkdir $logs
    netlist_cell $command $root $cell $logs
    return $cell
}

proc icdot::netlist_cell {command root cell logs} {
    set xschemrc [pdk $command libs.tech xschem xschemrc]
    set schematic [file join $root cells $cell $cell.sch]
    if {![file exists $schematic]} {
        fail $command "no schematic $schematic"
    }
    set netlist [file join $root build netlist $cell.spice]
    file mkdir [file dirname $netlist]
    file delete $netlist
    set seconds [run $command "netlisting $cell" [file join $logs netlist.log] \
        xschem -n -s -q -x --rcfile $xschemrc \
        --tcl {set top_is_subckt 1; set undo_type memory} \
        -o [file dirname $netlist] -N $cell.spice $schematic]
    check_netlist $command $cell $schematic $netlist
    puts [format "%s: schematic netlisted, %.1f s" $cell $seconds]
    return $netlist
}

# Batch xschem exits 0 and drops a device whose symbol it cannot find, so
# the netlist is checked against the schematic's device count.
proc icdot::check_netlist {command cell schematic netlist} {
    if {![file exists $netlist]} {
        fail $command "xschem wrote no netlist for $cell"
    }
    if {[llength [subckt_ports $netlist $cell]] == 0} {
        fail $command "$netlist has no .subckt $cell"
    }
    set drawn [regexp -all -line {^C \{sky130_fd_pr/[a-z0-9_]+\.sym\}} [read_file $schematic]]
    set listed [regexp -all -line {^X\S+\s.*sky130_fd_pr__} [read_file $netlist]]
    if {$drawn == 0 || $drawn != $listed} {
        fail $command "$netlist has $listed devices, the schematic draws $drawn"
    }
}

proc icdot::check_lef {command cell lef ports} {
    if {![file exists $lef]} {
        fail $command "no LEF $lef"
    }
    set text [read_file $lef]
    if {![regexp "MACRO $cell\\M" $text] || ![regexp {SIZE\s+[0-9.]+\s+BY\s+2\.720} $text]} {
        fail $command "$lef has no macro $cell on a 2.72 um row"
    }
    set pins [regexp -all -line -inline {^\s*PIN\s+(\S+)} $text]
    set pins [lsort [lmap {match name} $pins {set name}]]
    if {$pins ne [lsort $ports]} {
        fail $command "$lef has pins [join $pins], the schematic has ports [join [lsort $ports]]"
    }
}
