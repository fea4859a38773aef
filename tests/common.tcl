# Shared test set-up

package require tcltest
namespace import ::tcltest::*
configure -verbose {start pass error}

set ::root [file dirname [file dirname [file normalize [info script]]]]
set ::cases [file join $::root tests cases]
lappend auto_path [file join $::root tcl]
package require icdot

# A scratch project under build/test with the configuration and the named
# cells copied, so that a test can damage its copy.
proc scratch {name cells} {
    set dir [file join $::root build test $name]
    file delete -force $dir
    file mkdir [file join $dir signoff] [file join $dir cells]
    foreach file [glob [file join $::root signoff *.toml]] {
        file copy $file [file join $dir signoff]
    }
    foreach cell $cells {
        file copy [file join $::root cells $cell] [file join $dir cells $cell]
    }
    return $dir
}

proc edit {path from to} {
    set text [icdot::read_file $path]
    set changed [string map [list $from $to] $text]
    if {$changed eq $text} {
        error "no '$from' in $path"
    }
    icdot::write_file $path $changed
}

proc message {script} {
    catch {uplevel 1 $script} result
    return $result
}
