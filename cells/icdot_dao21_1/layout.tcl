# icdot_dao21_1 layout

# One nfet strip runs Z | NZ | VGND | footer | FOOT | A2 | STACK | A1 |
# X | B1 | FOOT | footer | VGND, so the footer's two fingers close both
# ends of the pull-down network and A1 takes its drain on X. Above it the
# pfet row holds the output inverter's two fingers, then the precharge
# pfet on the first footer finger's poly column and the long keeper,
# both drawn 0.42 um wide at the top of the row.
#
# Every input contact sits in the hd nitride band, 0.48 um apart, as in
# icdot_dor4_1. The second footer finger's contact is the last in the
# band, and a thin met1 line at the 1.19 um track joins it to CLK. The
# line narrows to 0.14 um between its contacts, so that the other inputs
# keep met1 access at the 1.53 um track. The keeper's poly runs right
# under its VPWR contact to a contact past the pfet row, and a met1 line
# at the 2.21 um track brings Z there. The dynamic node leaves the
# precharge drain in li1 over the top of the inverter, takes the
# inverter's gate at the left edge and reaches the pull-down drain
# through a met1 line at the foot of the cell.

namespace eval icdot::template {
    begin icdot_dao21_1 8

    # diffusions
    rect ndiff 0.535 0.235 1.04 0.655
    rect ndiff 1.04 0.235 3.525 0.885
    rect pdiff 0.135 1.485 1.215 2.485
    rect pdiff 1.215 2.065 2.77 2.485

    # output inverter: NZ and PZ1 on one column, PZ2 joined below the
    # pfet row, and the gate contact at the left edge
    rect poly 0.815 0.105 0.965 2.615
    rect poly 0.395 1.175 0.545 2.615
    rect poly 0.395 1.175 0.965 1.325
    rect poly 0.125 0.995 0.395 1.325
    gate scnmos 0.89 0.235 0.655
    gate scpmoshvt 0.89 1.485 2.485
    gate scpmoshvt 0.47 1.485 2.485

    # clock: the first footer finger and precharge on one column
    rect poly 1.29 0.105 1.44 2.615
    rect poly 1.175 0.995 1.445 1.325
    gate scnmos 1.365 0.235 0.885
    gate scpmoshvt 1.365 2.065 2.485

    # keeper, its poly run out under the VPWR contact
    rect poly 1.71 1.935 2.51 2.615
    rect poly 2.36 1.785 3.495 1.935
    rect poly 3.225 1.785 3.495 2.375
    gate scpmoshvt 2.11 2.065 2.485 0.8

    # A2, A1, B1 and the second footer finger; the last pad sits right
    # of its gate
    foreach {x left right} {1.79 1.655 1.925 2.27 2.135 2.405 2.75 2.615 2.885 3.17 3.095 3.365} {
        rect poly [expr {$x - 0.075}] 0.105 [expr {$x + 0.075}] 0.995
        rect poly $left 0.995 $right 1.325
        gate scnmos $x 0.235 0.885
    }

    # diffusion contacts: nfet strip, none on the stack's inner node
    foreach {x y} {0.68 0.36 1.1 0.36 1.575 0.36 2.51 0.7 2.96 0.36 3.38 0.36} {
        cut ndiffc $x $y
    }

    # diffusion contacts: pfet row
    foreach {x y} {0.26 2.34 0.68 1.61 1.1 2.36 1.575 2.19 2.645 2.34} {
        cut pdiffc $x $y
    }

    # poly contacts
    foreach {x y} {0.26 1.16 1.31 1.16 1.79 1.16 2.27 1.16 2.75 1.16 3.23 1.16 3.36 2.21} {
        cut polycont $x $y
    }

    # li1: ground
    rect locali 1.015 0 1.185 0.525
    rect locali 3.295 0 3.465 0.525

    # li1: power
    rect locali 0.095 2.255 0.425 2.72
    rect locali 0.935 2.275 1.265 2.72
    rect locali 2.56 2.175 2.73 2.72

    # li1: foot
    rect locali 1.41 0.275 3.125 0.445

    # li1: dynamic node
    rect locali 2.345 0.615 2.675 0.785
    rect locali 0.175 0.615 0.345 2.085
    rect locali 0.175 1.915 1.66 2.085
    rect locali 1.49 1.915 1.66 2.355

    # li1: output
    rect locali 0.515 0.275 0.845 0.445
    rect locali 0.595 0.275 0.775 1.695
    rect locali 0.515 1.525 0.845 1.695
    rect locali 3.275 2.045 3.505 2.375

    # li1: inputs
    rect locali 1.145 1.075 1.475 1.245
    rect locali 1.065 1.075 1.235 1.615
    rect locali 1.705 0.995 1.875 1.615
    rect locali 1.525 1.445 2.155 1.615
    rect locali 2.105 1.075 2.435 1.245
    rect locali 2.325 1.075 2.495 1.955
    rect locali 1.985 1.785 2.615 1.955
    rect locali 2.665 0.995 2.835 1.615
    rect locali 2.665 1.445 3.075 1.615
    rect locali 2.905 1.445 3.075 1.955
    rect locali 3.065 1.075 3.395 1.245
    rect locali 3.365 1.075 3.535 1.615

    # met1: Z to the keeper, X to the pull-down drain, CLK to the second
    # footer finger
    cut viali 0.69 1.53
    cut viali 3.42 2.21
    rect metal1 0.575 1.385 0.805 2.28
    rect metal1 0.575 2.14 3.565 2.28
    rect metal1 3.275 2.095 3.565 2.325
    cut viali 0.26 0.7
    cut viali 2.51 0.7
    rect metal1 0.145 0.555 0.375 0.845
    rect metal1 0.375 0.63 2.395 0.77
    rect metal1 2.395 0.555 2.625 0.845
    cut viali 1.15 1.19
    cut viali 3.45 1.19
    rect metal1 1.005 1.075 1.295 1.305
    rect metal1 1.295 1.12 3.305 1.26
    rect metal1 3.305 1.075 3.595 1.305

    # nitride poly cut: the hd band, reaching lower at the left edge
    # where no gate is near, and the keeper's contact
    npc 0 0.965 1.0 1.345
    npc 1.0 0.975 3.68 1.345
    npc 3.175 2.025 3.545 2.395

    pin CLK 1.065 1.075 1.235 1.615 input
    pin A1 1.985 1.785 2.615 1.955 input
    pin A2 1.525 1.445 2.155 1.615 input
    pin B1 2.905 1.445 3.075 1.955 input
    pin Z 0.595 0.445 0.775 1.525 output
    finish {CLK A1 A2 B1 VGND VNB VPB VPWR Z}
}
