# icdot_dor4_1 layout

# Left to right: output inverter, keeper and precharge pfets over the
# footer, then the four pull-down nfets. The pull-down diffusion tops out
# at 0.885 um so that its implant stays inside the hd nsdm edge. In the pull-down row the foot
# contacts sit at the bottom of the diffusion and the dynamic node
# contacts at the top, so the foot (FOOT) and dynamic node (X) run as two
# li1 bars that never cross.

namespace eval icdot::template {
    begin icdot_dor4_1 11

    # diffusions
    rect ndiff 0.615 0.235 1.335 0.655
    rect ndiff 2.185 0.235 4.745 0.885
    rect pdiff 0.185 1.485 1.315 2.485
    rect pdiff 1.315 2.065 2.905 2.485

    # output inverter gates, joined below the pfet row
    rect poly 0.9 0.105 1.05 2.615
    rect poly 0.47 0.9 0.62 2.615
    rect poly 0.47 0.9 1.27 1.17
    gate scnmos 0.975 0.235 0.655
    gate scpmoshvt 0.975 1.485 2.485
    gate scpmoshvt 0.545 1.485 2.485

    # keeper, long channel, with its contact pad below
    rect poly 1.39 1.395 2.19 2.615
    gate scpmoshvt 1.79 2.065 2.485 0.8

    # clock: footer and precharge on one column
    rect poly 2.47 0.105 2.62 2.615
    gate scnmos 2.545 0.235 0.885
    gate scpmoshvt 2.545 2.065 2.485

    # inputs: pads alternate between two rows
    set low {1.035 1.365}
    set high {1.535 1.865}
    foreach {x row} {2.99 high 3.45 low 3.91 high 4.37 low} {
        lassign [set $row] y1 y2
        rect poly [expr {$x - 0.075}] 0.105 [expr {$x + 0.075}] $y2
        rect poly [expr {$x - 0.135}] $y1 [expr {$x + 0.135}] $y2
        gate scnmos $x 0.235 0.885
    }
    rect poly 2.41 1.035 2.68 1.365

    # diffusion contacts: pull-down row
    foreach x {2.33 2.76 3.68 4.60} {
        cut ndiffc $x 0.36
    }
    foreach x {3.22 4.14} {
        cut ndiffc $x 0.76
    }

    # diffusion contacts: inverter nfet
    cut ndiffc 0.76 0.36
    cut ndiffc 1.19 0.36

    # diffusion contacts: pfet row
    foreach x {0.33 0.76} {
        foreach y {1.63 1.97 2.31} {
            cut pdiffc $x $y
        }
    }
    cut pdiffc 1.19 1.935
    foreach x {1.19 2.33 2.76} {
        cut pdiffc $x 2.275
    }

    # poly contacts
    cut polycont 1.105 1.035
    cut polycont 1.715 1.53
    cut polycont 2.545 1.2
    foreach {x row} {2.99 high 3.45 low 3.91 high 4.37 low} {
        cut polycont $x [expr {$row eq "low" ? 1.2 : 1.7}]
    }

    # li1: ground
    rect locali 1.105 0 1.275 0.525
    rect locali 2.245 0 2.415 0.525

    # li1: power
    rect locali 0.245 1.465 0.415 2.72
    rect locali 1.025 1.85 1.355 2.02
    rect locali 1.105 1.85 1.275 2.72
    rect locali 2.595 2.19 2.925 2.36
    rect locali 2.675 2.19 2.845 2.72

    # li1: foot
    rect locali 2.595 0.275 4.765 0.445

    # li1: dynamic node
    rect locali 1.02 0.695 4.305 0.865
    rect locali 3.055 0.675 4.305 0.865
    rect locali 1.02 0.695 1.19 1.2
    rect locali 2.075 0.695 2.245 2.44
    rect locali 2.075 2.11 2.415 2.44

    # li1: output
    rect locali 0.595 0.275 0.925 0.445
    rect locali 0.675 0.275 0.845 2.395
    rect locali 0.595 2.225 0.925 2.395
    rect locali 0.605 1.445 1.88 1.615

    # li1: inputs
    rect locali 2.445 1.035 2.63 1.615
    foreach {x row} {2.99 high 3.45 low 3.91 high 4.37 low} {
        if {$row eq "low"} {
            rect locali [expr {$x - 0.085}] 1.035 [expr {$x + 0.085}] 1.615
        } else {
            rect locali [expr {$x - 0.085}] 1.445 [expr {$x + 0.085}] 1.955
        }
    }

    # nitride poly cut band
    npc 0 0.85 1.40 1.395
    npc 1.40 0.975 5.06 1.885

    pin CLK 2.445 1.035 2.63 1.615 input
    pin A 2.905 1.445 3.075 1.955 input
    pin B 3.365 1.035 3.535 1.615 input
    pin C 3.825 1.445 3.995 1.955 input
    pin D 4.285 1.035 4.455 1.615 input
    pin Z 0.605 1.445 1.88 1.615 output
    finish {CLK A B C D VGND VNB VPB VPWR Z}
}
