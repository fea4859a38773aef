# Write a cell's GDS and LEF

set status 0
if {[catch {
    lassign [lrange $argv end-1 end] root cell
    set mag [file join $root cells $cell $cell.mag]

    # Magic makes an empty cell when the .mag is missing
    if {![file exists $mag]} {
        error "no layout $mag"
    }

    # load and check the cell
    load [file rootname $mag] -silent
    if {[cellname list self] ne $cell} {
        error "loaded [cellname list self], expected $cell"
    }
    select top cell
    lassign [box values] llx lly urx ury
    if {$urx <= $llx || $ury <= $lly} {
        error "cell $cell is empty"
    }
    if {[property FIXED_BBOX] eq ""} {
        error "cell $cell has no FIXED_BBOX"
    }

    # views
    set gds [file join $root build gds $cell.gds]
    set lef [file join $root build lef $cell.lef]
    file mkdir [file dirname $gds] [file dirname $lef]
    gds write $gds
    lef write $lef

    # Magic exits 0 after a Tcl error, so the caller checks this file.
    set done [file join $root build log $cell magic.done]
    file mkdir [file dirname $done]
    set handle [open $done w]
    puts $handle "bbox $llx $lly $urx $ury"
    close $handle
} message]} {
    puts stderr "magic_build: $message"
    set status 1
}
quit $status -noprompt
