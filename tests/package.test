# The icdot package in tclsh and in Magic

source [file join [file dirname [file normalize [info script]]] common.tcl]

puts "package: loading"

test package-tclsh {the package loads in tclsh with its commands} -body {
    list [package present icdot] [expr {"::icdot::build" in [info commands icdot::*]}] \
        [expr {"::icdot::verify" in [info commands icdot::*]}]
} -result {0.1 1 1}

test package-magic {the package loads inside Magic with its commands} -body {
    set out [file join $::root build test package_in_magic.txt]
    file mkdir [file dirname $out]
    file delete $out
    catch {exec magic -dnull -noconsole -rcfile [icdot::pdk test libs.tech magic sky130A.magicrc] \
        [file join $::cases package_in_magic.tcl] [file join $::root tcl] $out < /dev/null} log
    set line [string trim [icdot::read_file $out]]
    list [lindex $line 0] [lindex $line 1] \
        [expr {"::icdot::build" in $line}] [expr {"::icdot::verify" in $line}]
} -result {icdot 0.1 1 1}

cleanupTests
