# icdot_clkinv_2 layout

namespace eval icdot::template {
    begin icdot_clkinv_2 4

    # diffusions
    rect ndiff 0.165 0.235 1.275 0.655
    rect pdiff 0.165 1.485 1.705 2.485

    # gates: two on both rows, the third on the pfet row only
    rect poly 0.43 0.105 0.58 2.615
    rect poly 0.86 0.105 1.01 2.615
    rect poly 1.29 0.92 1.44 2.615
    rect poly 0.11 0.92 1.44 1.19
    foreach x {0.505 0.935} {
        gate scnmos $x 0.235 0.655
    }
    foreach x {0.505 0.935 1.365} {
        gate scpmoshvt $x 1.485 2.485
    }

    # diffusion contacts
    foreach x {0.29 0.72 1.15} {
        cut ndiffc $x 0.445
    }
    foreach x {0.29 0.72 1.58} {
        foreach y {1.63 1.97 2.31} {
            cut pdiffc $x $y
        }
    }
    foreach y {1.97 2.31} {
        cut pdiffc 1.15 $y
    }

    # input contact
    rect polycont 0.19 0.97 0.36 1.14

    # li1: supplies
    rect locali 0.205 0 0.375 0.53
    rect locali 0.125 0.36 0.455 0.53
    rect locali 1.065 0 1.235 0.61
    rect locali 0.205 1.465 0.375 2.72
    rect locali 1.065 1.805 1.235 2.72

    # li1: output
    rect locali 0.635 0.28 0.805 2.395
    rect locali 0.605 1.445 1.665 1.615
    rect locali 1.495 1.445 1.665 2.395
    rect locali 0.555 2.225 0.885 2.395
    rect locali 1.415 2.225 1.745 2.395

    # li1: input
    rect locali 0.145 0.765 0.36 1.275

    # nitride poly cut band
    npc 0 0.87 1.84 1.345

    pin A 0.145 0.765 0.36 1.275 input
    pin Y 0.605 1.445 1.665 1.615 output
    finish {A VGND VNB VPB VPWR Y}
}
