# Load the icdot package inside Magic

lassign [lrange $argv end-1 end] library out
lappend auto_path $library
set handle [open $out w]
if {[catch {package require icdot} version]} {
    puts $handle "error $version"
} else {
    puts $handle "icdot $version [join [lsort [info commands icdot::*]]]"
}
close $handle
quit -noprompt
