# Paint one cell's layout

proc icdot_paint_rewrite {path cell properties} {
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set lines [split [string trimright $text \n] \n]
    if {[lindex $lines 0] ne "magic" || [lsearch -exact $lines "magscale 1 2"] < 0} {
        error "$path is not a .mag file in units of 5 nm"
    }

    # drop the time stamp and any saved geometry properties
    set kept {}
    foreach line $lines {
        if {[regexp {^timestamp } $line]} {
            set line "timestamp 0"
        }
        if {[regexp {^string (FIXED_BBOX|MASKHINTS_\w+)( |$)} $line]} {
            continue
        }
        lappend kept $line
    }

    # generator line, then geometry properties before the end
    set header "# Painted by cells/$cell/layout.tcl through tcl/icdot/paint.tcl. Do not edit."
    set kept [linsert $kept 1 $header]
    set end [lsearch -exact $kept "<< end >>"]
    if {[lsearch -exact $kept "<< properties >>"] < 0} {
        set kept [linsert $kept $end "<< properties >>"]
        incr end
    }
    set kept [linsert $kept $end {*}$properties]

    set handle [open $path w]
    puts $handle [join $kept \n]
    close $handle
}

set status 0
if {[catch {
    lassign [lrange $argv end-2 end] root cell outdir
    source [file join [file dirname [info script]] template.tcl]
    source [file join $root cells $cell layout.tcl]
    file mkdir $outdir
    set saved [file join $outdir $cell]
    save $saved
    icdot_paint_rewrite $saved.mag $cell [icdot::template::geometry_properties]
    puts "painted $saved.mag"
} message]} {
    puts stderr "paint: $message"
    set status 1
}
quit $status -noprompt
