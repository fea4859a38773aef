# Template layers at the hd edges

source [file join [file dirname [file normalize [info script]]] common.tcl]

# Layer edges in nm of a cell W nm wide, as the hd cells have them.
proc expected {width} {
    return [list \
        nwell [list -190 1305 [expr {$width + 190}] 2910] \
        nsdm [list 0 -190 $width 1015] \
        psdm [list 0 1355 $width 2910] \
        hvtp [list 0 1250 $width 2720] \
        areaid [list 0 0 $width 2720] \
        boundary [list 0 0 $width 2720] \
        npc_band {1 1}]
}

proc layers {gds cell} {
    set output [exec $::env(PYTHON_EXE) [file join $::root tests template_layers.py] $gds $cell]
    set result {}
    foreach line [split [string trim $output] \n] {
        set name [lindex $line 0]
        if {$name ne "npc"} {
            dict set result $name [lrange $line 1 end]
        }
    }
    return $result
}

set kit [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd gds sky130_fd_sc_hd.gds]

puts "template: the hd cells have the edges the template copies"

test template-hd-or4 {hd or4_1 has the template edges} -body {
    set layers [layers $kit sky130_fd_sc_hd__or4_1]
    dict remove $layers boundary
} -result [dict remove [expected 2760] boundary]

puts "template: the library's GDS from make build"

foreach {cell width} {icdot_clkinv_2 1840 icdot_dor4_1 3680 icdot_dao21_1 3680 icdot_dfxtp_1 8740} {
    test template-$cell "$cell has the hd edges" -body {
        layers [file join $::root build gds $cell.gds] $cell
    } -result [expected $width]
}

cleanupTests
