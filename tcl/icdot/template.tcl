# Cell template painter

namespace eval icdot::template {
    variable height 2.72
    variable site 0.46
    variable width 0
    variable cell ""
    variable pins {}
    variable npc {}
}

# coordinates in um from the cell's lower left corner
proc icdot::template::um {value} {
    return [format %.3fum $value]
}

proc icdot::template::rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# internal units of 5 nm, as in the hd .mag files
proc icdot::template::internal {value} {
    return [expr {int(round($value / 0.005))}]
}

# Fresh cell of the given number of unithd sites, with rails and nwell at
# the hd edges. The template runs inside Magic with the sky130A technology.
proc icdot::template::begin {name sites} {
    variable height
    variable site
    variable width
    variable cell
    set cell $name
    set pins {}
    set npc {}
    set width [expr {$sites * $site}]

    # fresh cell; the standard-cell device types are locked by default
    tech unlock scnmos
    tech unlock scpmoshvt
    load $name -silent
    select top cell
    erase *
    snap internal

    # rails
    rect metal1 0 -0.24 $width 0.24
    rect metal1 0 [expr {$height - 0.24}] $width [expr {$height + 0.24}]
    rect locali 0 -0.085 $width 0.085
    rect locali 0 [expr {$height - 0.085}] $width [expr {$height + 0.085}]
    for {set k 0} {$k < $sites} {incr k} {
        set x [expr {0.23 + $k * $site}]
        rect viali [expr {$x - 0.085}] -0.085 [expr {$x + 0.085}] 0.085
        rect viali [expr {$x - 0.085}] [expr {$height - 0.085}] [expr {$x + 0.085}] [expr {$height + 0.085}]
    }

    # wells
    rect nwell -0.19 1.305 [expr {$width + 0.19}] [expr {$height + 0.19}]
    rect pwell 0 0 $width 1.305
    rect pwell 0.145 -0.085 0.315 0.085
}

proc icdot::template::label_port {name layer x1 y1 x2 y2 index class use {shape ""}} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make $index
    port $name class $class
    port $name use $use
    if {$shape ne ""} {
        port $name shape $shape
    }
}

# signal port on li1
proc icdot::template::pin {name x1 y1 x2 y2 direction} {
    variable pins
    lappend pins [list $name $x1 $y1 $x2 $y2 $direction]
}

proc icdot::template::finish {order} {
    variable height
    variable width
    variable cell
    variable pins

    # ports in the schematic's order
    set top [expr {$height + 0.085}]
    foreach shape $pins {
        lassign $shape name x1 y1 x2 y2 direction
        set index [expr {[lsearch -exact $order $name] + 1}]
        if {$index == 0} {
            error "pin $name is not in the port order $order"
        }
        label_port $name locali $x1 $y1 $x2 $y2 $index $direction signal
    }
    foreach {name layer y1 y2 class use shape} [list \
            VGND metal1 -0.085 0.085 bidirectional ground abutment \
            VNB pwell -0.085 0.085 bidirectional ground "" \
            VPB nwell [expr {$height - 0.085}] $top bidirectional power "" \
            VPWR metal1 [expr {$height - 0.085}] $top bidirectional power abutment] {
        set index [expr {[lsearch -exact $order $name] + 1}]
        label_port $name $layer 0.145 $y1 0.315 $y2 $index $class $use $shape
    }

    # LEF properties
    property LEFclass CORE
    property LEFsite unithd
    property LEFsymmetry "X Y R90"
}

# Nitride poly cut band. The hd cells carry a band across their whole
# width from y = 0.975 to 1.345 um, so a cell's poly contact cuts must
# merge with it at both sides, and stay 0.09 um from gates and diffusion
# contacts.
proc icdot::template::npc {x1 y1 x2 y2} {
    variable npc
    lappend npc [list $x1 $y1 $x2 $y2]
}

# Property lines in the .mag file's units of 5 nm. The property command
# reads lambda in a fresh cell and Magic saves mask hints set through it
# empty, so tcl/icdot/paint.tcl writes these lines into the saved file.
# The implant and high-Vt hints sit at the hd edges.
proc icdot::template::geometry_properties {} {
    variable height
    variable width
    variable npc
    set w [internal $width]
    set h [internal $height]
    set cuts {}
    foreach box $npc {
        foreach value $box {
            lappend cuts [internal $value]
        }
    }
    if {[llength $cuts] == 0} {
        error "the cell has no nitride poly cut band"
    }
    return [list \
        "string MASKHINTS_NPC [join $cuts]" \
        "string FIXED_BBOX 0 0 $w $h" \
        "string MASKHINTS_NSDM 0 [internal -0.19] $w [internal 1.015]" \
        "string MASKHINTS_PSDM 0 [internal 1.355] $w [internal 2.91]" \
        "string MASKHINTS_HVTP 0 [internal 1.25] $w $h"]
}

# square cut of 0.17 um: ndiffc, pdiffc, polycont or viali
proc icdot::template::cut {type x y} {
    rect $type [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# Gate of length L centred at x over a diffusion from y1 to y2. Poly
# painted over diffusion becomes a generic nmos or pmos, so the channel
# is erased first and painted as the standard-cell device, which also
# makes Magic write areaid.standardc over the cell.
proc icdot::template::gate {type x y1 y2 {length 0.15}} {
    set half [expr {$length / 2.0}]
    box [um [expr {$x - $half}]] [um $y1] [um [expr {$x + $half}]] [um $y2]
    erase nmos,pmos,ndiff,pdiff,poly
    paint $type
}
