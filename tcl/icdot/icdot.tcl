# icdot package core

package require Tcl 8.6

namespace eval icdot {
    variable library [file dirname [file normalize [info script]]]
    variable home [file dirname [file dirname $library]]
    variable config signoff/icdot.toml
    variable commands {build verify netlist char verilog margin}
    namespace export build verify netlist char verilog margin
}

# one-line error from a command
proc icdot::fail {command message} {
    return -code error -errorcode [list ICDOT $command] "$command: $message"
}

# options of the form -name value, each with a default
proc icdot::options {command arguments defaults} {
    set values $defaults
    if {[llength $arguments] % 2} {
        fail $command "option [lindex $arguments end] needs a value"
    }
    foreach {name value} $arguments {
        if {![dict exists $defaults $name]} {
            fail $command "unknown option $name (expected [join [dict keys $defaults] {, }])"
        }
        dict set values $name $value
    }
    return $values
}

proc icdot::read_file {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc icdot::write_file {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Replace a file whole. The text goes to a partial file first, which is
# renamed over the path, so that a failed write leaves the old file.
proc icdot::replace_file {path text} {
    if {[file isdirectory $path]} {
        error "couldn't write \"$path\": it is a folder"
    }
    set partial $path.[pid].partial
    try {
        write_file $partial $text
        file rename -force $partial $path
    } on error {message options} {
        if {[file exists $partial]} {
            file delete $partial
        }
        return -options $options $message
    }
}

# the library's cells, in the configuration's order
proc icdot::cells {root} {
    variable config
    set path [file join $root $config]
    if {![file exists $path]} {
        fail icdot "no configuration $path"
    }
    set text [read_file $path]
    if {![regexp {\[library\][^\[]*?\ncells\s*=\s*\[([^\]]*)\]} $text -> list]} {
        fail icdot "no cells list under \[library\] in $path"
    }
    set cells [regexp -all -inline {"[^"]+"} $list]
    if {[llength $cells] == 0} {
        fail icdot "the cells list in $path is empty"
    }
    return [lmap cell $cells {string trim $cell \"}]
}

# The template, the paint script and the device names are sky130's, so
# a configuration of another kit is refused.
proc icdot::kit {root} {
    variable config
    set path [file join $root $config]
    set text [read_file $path]
    if {[regexp -line {^include\s*=\s*"([^"]+)"} $text -> included]} {
        set included [file join $root $included]
        if {![file exists $included]} {
            fail icdot "$path includes $included, which is missing"
        }
        append text \n [read_file $included]
    }
    set kits [regexp -all -line -inline {^kit\s*=\s*"([^"]*)"} $text]
    if {[llength $kits] != 2} {
        fail icdot "$path names no single kit"
    }
    return [lindex $kits 1]
}

proc icdot::check_kit {command root} {
    set kit [kit $root]
    if {$kit ne "sky130"} {
        fail $command "kit $kit is not supported (the library is drawn for sky130)"
    }
}

proc icdot::check_cell {command root cell} {
    check_kit $command $root
    set known [cells $root]
    if {$cell ni $known} {
        fail $command "unknown cell $cell (the library has [join $known {, }])"
    }
}

# A path in the sky130A kit under PDK_ROOT. The package loads without
# PDK_ROOT, so a command that needs the kit asks for it here.
proc icdot::pdk {command args} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        fail $command "PDK_ROOT is not set"
    }
    set path [file join $::env(PDK_ROOT) sky130A {*}$args]
    if {![file exists $path]} {
        fail $command "no $path in the kit (PDK_ROOT is $::env(PDK_ROOT))"
    }
    return $path
}

# the project root of a cell command, from its -root option
proc icdot::project_root {command cell arguments} {
    variable home
    set options [options $command $arguments [list -root $home]]
    set root [file normalize [dict get $options -root]]
    check_cell $command $root $cell
    return $root
}

# Run a tool with its output in a log. A non-zero exit is an error naming
# the step and the log. Standard input is /dev/null, so a tool that stops
# to wait for input reads end-of-file and exits.
proc icdot::run {command step log args} {
    file mkdir [file dirname $log]
    set started [clock milliseconds]
    set status [catch {exec {*}$args < /dev/null >& $log}]
    set elapsed [expr {([clock milliseconds] - $started) / 1000.0}]
    if {$status} {
        fail $command "$step failed (log $log)"
    }
    return $elapsed
}

proc icdot::magic {command step log script args} {
    set magicrc [pdk $command libs.tech magic sky130A.magicrc]
    run $command $step $log magic -dnull -noconsole -rcfile $magicrc $script {*}$args
}

# ports of a cell's .subckt line in a SPICE netlist
proc icdot::subckt_ports {path cell} {
    set text [regsub -all {\n\+} [read_file $path] " "]
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s+(.*)$" $line -> ports]} {
            return [lmap port $ports {if {[string match *=* $port]} continue; set port}]
        }
    }
    return {}
}

# area of a LEF macro from its SIZE, in um2
proc icdot::lef_area {path} {
    if {![file exists $path] || ![regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} [read_file $path] -> width height]} {
        fail icdot "no macro size in $path"
    }
    return [expr {$width * $height}]
}

# MD5 of a SPICE netlist without its comment lines, which xschem fills
# with the schematic's absolute path
proc icdot::netlist_digest {path} {
    package require md5
    set lines {}
    foreach line [split [read_file $path] \n] {
        if {![string match {\**} $line]} {
            lappend lines $line
        }
    }
    return [md5::md5 -hex [join $lines \n]]
}

foreach part {spice timing crossing liberty char domino verilog build verify margin compare} {
    source [file join [file dirname [info script]] $part.tcl]
}

# A Tcl error that is not one of icdot's own, such as a file that cannot
# be written, ends a command with one line that names the command.
proc icdot::guard {command body args} {
    set status [catch {$body {*}$args} result options]
    if {$status == 1 && [lindex [dict get $options -errorcode] 0] ne "ICDOT"} {
        fail $command [lindex [split [string trim $result] \n] 0]
    }
    return -options $options $result
}

foreach name $icdot::commands {
    rename icdot::$name icdot::${name}_unguarded
    proc icdot::$name {args} "icdot::guard icdot::$name icdot::${name}_unguarded {*}\$args"
}

package provide icdot 0.1
