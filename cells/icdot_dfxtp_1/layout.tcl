# icdot_dfxtp_1 layout

# A generator that is not kept wrote this script once. Its coordinates
# are now the source of the layout and are edited here by hand.

# Left to right: D inverter, master pair, MF and M inverters, slave pair,
# SF and Q inverters, S and QN inverters, clock inverter. The D, M and S
# inverter pfets are single fingers of 1.0 um, the height of the pfet row,
# and only the clock inverter pfet keeps two fingers. In each pair the two
# CLKB gates share one poly column (T1N under T2P, T4N under T3P) and the
# node between the pair crosses that column in li1. The CLK gates take
# contacts below the pfet row, the CLKB gates above it, and two met1 lines
# join them. Short met1 jumpers carry M and S to their inverters.
#
# MB leaves the M inverter on its right and reaches the MF gate contact on
# its left through an li1 loop that passes over the M inverter's nfet and
# pfet. The M gate contact sits inside the loop and takes M from its met1
# jumper. The pfet diffusion runs on from the M inverter's drain to the
# slave pair without a break.
#
# The master pfet row sits 45 nm above the usual edge so that the MB poly
# from MFP to MFN passes between it and the CLK contact of T2N.
#
# The nitride poly cuts around the clock inverter's contact and the D
# contact run out to the right and the left edge, where each merges with
# a neighbour's cut that reaches below the hd band, as icdot_clkinv_2's
# does at both edges and icdot_dor4_1's at its left edge.

namespace eval icdot::template {
    begin icdot_dfxtp_1 19

    # diffusions
    rect pdiff 0.135 1.485 0.82 2.485
    rect pdiff 0.82 1.53 2.41 1.95
    rect pdiff 2.41 1.485 3.3 2.485
    rect pdiff 3.3 1.485 5.28 1.905
    rect pdiff 5.01 1.485 5.715 2.485
    rect pdiff 5.985 1.485 7.18 2.485
    rect pdiff 7.45 1.75 8.6 2.485
    rect ndiff 0.135 0.235 0.82 0.875
    rect ndiff 0.82 0.235 2.605 0.655
    rect ndiff 2.605 0.235 3.29 0.875
    rect ndiff 3.29 0.235 5.03 0.655
    rect ndiff 5.03 0.235 5.715 0.885
    rect ndiff 5.985 0.235 6.495 0.875
    rect ndiff 6.495 0.235 7.18 0.885
    rect ndiff 7.45 0.235 8.17 0.655

    # D inverter
    rect poly 0.42 0.105 0.57 2.615
    rect poly 0.145 0.985 0.57 1.315
    gate scpmoshvt 0.495 1.485 2.485
    gate scnmos 0.495 0.235 0.875

    # master pair
    rect poly 0.895 0.985 1.045 2.08
    rect poly 0.835 0.985 1.105 1.315
    rect poly 1.325 0.105 1.475 2.435
    rect poly 1.265 2.105 1.535 2.435
    rect poly 1.755 0.105 1.905 1.095
    rect poly 1.695 0.765 1.965 1.095
    gate scpmoshvt 0.97 1.53 1.95
    gate scpmoshvt 1.4 1.53 1.95
    gate scnmos 1.4 0.235 0.655
    gate scnmos 1.83 0.235 0.655

    # MF inverter
    rect poly 1.97 1.305 2.12 2.08
    rect poly 1.97 1.305 2.335 1.455
    rect poly 2.185 0.105 2.335 1.455
    rect poly 2.335 0.985 2.645 1.315
    gate scpmoshvt 2.045 1.53 1.95
    gate scnmos 2.26 0.235 0.655

    # M inverter
    rect poly 2.855 0.105 3.005 2.615
    rect poly 2.855 0.985 3.235 1.315
    gate scpmoshvt 2.93 1.485 2.485
    gate scnmos 2.93 0.235 0.875

    # slave pair
    rect poly 3.925 0.105 4.075 2.39
    rect poly 3.865 2.06 4.135 2.39
    rect poly 3.445 0.105 3.595 1.315
    rect poly 3.445 0.985 3.715 1.315
    rect poly 4.355 0.985 4.505 2.035
    rect poly 4.295 0.985 4.565 1.315
    gate scpmoshvt 4.0 1.485 1.905
    gate scpmoshvt 4.43 1.485 1.905
    gate scnmos 4.0 0.235 0.655
    gate scnmos 3.52 0.235 0.655

    # SF and Q inverters on SB
    rect poly 4.785 0.105 4.935 2.035
    rect poly 5.28 0.105 5.43 2.615
    rect poly 4.785 0.985 6.045 1.135
    rect poly 5.775 0.985 6.045 1.315
    gate scpmoshvt 4.86 1.485 1.905
    gate scnmos 4.86 0.235 0.655
    gate scpmoshvt 5.355 1.485 2.485
    gate scnmos 5.355 0.235 0.885

    # S and QN inverters on S
    rect poly 6.27 0.105 6.42 2.615
    rect poly 6.745 0.105 6.895 2.615
    rect poly 6.42 0.995 6.745 1.325
    gate scpmoshvt 6.345 1.485 2.485
    gate scnmos 6.345 0.235 0.875
    gate scpmoshvt 6.82 1.485 2.485
    gate scnmos 6.82 0.235 0.885

    # clock inverter
    rect poly 7.735 0.105 7.885 2.615
    rect poly 8.165 0.985 8.315 2.615
    rect poly 7.735 1.47 8.315 1.62
    rect poly 8.23 0.985 8.5 1.315
    gate scpmoshvt 7.81 1.75 2.485
    gate scpmoshvt 8.24 1.75 2.485
    gate scnmos 7.81 0.235 0.655

    # diffusion contacts
    foreach {x y} {
        0.28 0.4 0.71 0.445 1.615 0.43 2.045 0.43 2.51 0.36 3.145 0.445
        3.785 0.445 4.645 0.445 5.11 0.4 5.57 0.4 5.57 0.76 6.13 0.445
        6.56 0.4 7.035 0.4 7.035 0.76 7.595 0.4 8.025 0.445
    } {
        cut ndiffc $x $y
    }
    foreach {x y} {
        0.28 1.83 0.28 2.17 0.71 1.66 1.185 1.74 1.83 1.74 2.62 2.0 2.62 2.34
        3.145 1.7 3.145 2.04 3.74 1.695 4.215 1.695 4.645 1.695 5.145 2.25
        5.57 1.62 5.57 1.96 5.57 2.3 6.13 1.62 6.13 1.96 6.13 2.3 6.56 1.83
        6.56 2.17 7.035 1.62 7.035 1.96 7.035 2.3 7.595 2.17 8.025 2.225
        8.455 2.17
    } {
        cut pdiffc $x $y
    }

    # poly contacts
    foreach {x y} {
        0.28 1.15 0.97 1.15 1.4 2.27 1.83 0.93 2.51 1.15 3.1 1.15 3.58 1.15
        4.0 2.225 4.43 1.15 5.91 1.15 6.58 1.16 8.365 1.15
    } {
        cut polycont $x $y
    }

    # li1: ground
    rect locali 0.195 0 0.365 0.565
    rect locali 2.425 0 2.595 0.525
    rect locali 5.025 0 5.195 0.565
    rect locali 6.475 0 6.645 0.565
    rect locali 7.51 0 7.68 0.565

    # li1: power
    rect locali 0.195 1.665 0.365 2.72
    rect locali 2.535 1.835 2.705 2.72
    rect locali 5.06 2.085 5.23 2.72
    rect locali 6.475 1.665 6.645 2.72
    rect locali 7.51 2.005 7.68 2.72
    rect locali 8.37 2.005 8.54 2.72

    # li1: D
    rect locali 0.145 0.765 0.365 1.315

    # li1: DB
    rect locali 0.545 0.28 0.715 1.745
    rect locali 0.625 0.28 0.795 0.61
    rect locali 0.545 1.575 0.875 1.745

    # li1: M
    rect locali 1.405 0.28 1.575 1.825
    rect locali 1.53 0.265 1.7 0.595
    rect locali 1.1 1.575 1.27 1.905
    rect locali 1.1 1.575 1.575 1.825
    rect locali 2.935 1.065 3.265 1.235

    # li1: MF
    rect locali 1.96 0.265 2.13 0.595
    rect locali 1.96 0.345 2.255 0.515
    rect locali 2.085 0.345 2.255 1.825
    rect locali 1.745 1.575 1.915 1.905
    rect locali 1.915 1.655 2.255 1.825

    # li1: MB
    rect locali 2.425 0.985 2.725 1.315
    rect locali 2.595 0.695 2.765 1.655
    rect locali 2.595 0.695 3.23 0.865
    rect locali 3.06 0.28 3.23 0.865
    rect locali 2.595 1.485 3.825 1.655
    rect locali 3.06 1.485 3.23 2.205
    rect locali 3.655 1.485 3.825 1.86

    # li1: S
    rect locali 3.62 0.36 4.175 0.53
    rect locali 4.005 0.36 4.175 1.78
    rect locali 4.005 1.61 4.38 1.78
    rect locali 6.495 0.99 6.665 1.33

    # li1: SF
    rect locali 4.56 0.28 4.73 0.61
    rect locali 4.56 0.36 4.855 0.53
    rect locali 4.685 0.36 4.855 1.78
    rect locali 4.56 1.53 4.73 1.86
    rect locali 4.56 1.61 4.855 1.78

    # li1: SB
    rect locali 5.825 0.985 6.045 1.315
    rect locali 6.045 0.28 6.215 2.465

    # li1: Q
    rect locali 5.485 0.315 5.655 2.465
    rect locali 5.405 0.315 5.735 0.485
    rect locali 5.175 0.765 5.655 1.275

    # li1: QN
    rect locali 6.95 0.315 7.12 2.465
    rect locali 6.87 0.315 7.2 0.485
    rect locali 6.95 1.105 7.215 1.615

    # li1: CLK
    rect locali 0.885 0.985 1.055 1.315
    rect locali 1.745 0.765 1.915 1.095
    rect locali 3.495 0.985 3.665 1.315
    rect locali 4.345 0.985 4.515 1.315
    rect locali 8.28 0.985 8.595 1.315
    rect locali 8.425 0.425 8.595 1.615

    # li1: CLKB
    rect locali 1.235 2.14 1.565 2.355
    rect locali 3.835 2.14 4.165 2.31
    rect locali 7.94 0.28 8.11 2.39

    # met1: CLK line
    foreach {x y} {0.97 1.15 1.83 0.93 3.58 1.15 4.43 1.15 8.51 0.51} {
        cut viali $x $y
    }
    rect metal1 0.825 1.035 1.115 1.265
    rect metal1 1.685 0.815 1.975 1.045
    rect metal1 3.465 1.005 3.695 1.295
    rect metal1 4.285 1.035 4.575 1.265
    rect metal1 8.365 0.395 8.655 0.625
    rect metal1 0.825 0.86 1.115 1.15
    rect metal1 0.97 0.86 1.83 1
    rect metal1 1.76 0.44 1.9 0.93
    rect metal1 1.76 0.44 3.65 0.58
    rect metal1 3.51 0.44 3.65 1.08
    rect metal1 3.58 1.08 4.43 1.22
    rect metal1 4.36 0.44 4.5 1.08
    rect metal1 4.36 0.44 8.51 0.58

    # met1: CLKB line
    foreach {x y} {1.4 2.225 4.0 2.225 8.025 2.225} {
        cut viali $x $y
    }
    rect metal1 1.255 2.11 8.17 2.34

    # met1: M and S jumpers
    foreach {x y} {1.49 1.535 3.1 1.15 4.09 1.535 6.58 1.16} {
        cut viali $x $y
    }
    rect metal1 1.345 1.42 1.635 1.65
    rect metal1 2.985 1.005 3.215 1.295
    rect metal1 3.945 1.42 4.235 1.65
    rect metal1 6.435 1.045 6.725 1.275
    rect metal1 1.49 1.465 3.17 1.605
    rect metal1 3.03 1.15 3.17 1.605
    rect metal1 4.09 1.465 6.65 1.605
    rect metal1 6.51 1.16 6.65 1.605

    # nitride poly cut band
    npc 0 0.975 8.74 1.345
    npc 0 0.965 0.465 1.345
    npc 0.785 0.965 1.155 1.345
    npc 2.325 0.965 3.765 1.345
    npc 4.245 0.965 4.615 1.345
    npc 5.725 0.965 6.095 1.345
    npc 8.18 0.965 8.74 1.345
    npc 1.215 2.085 1.585 2.455
    npc 1.645 0.745 2.015 1.115
    npc 3.815 2.04 4.185 2.41

    pin CLK 8.425 0.425 8.595 1.615 input
    pin D 0.145 0.765 0.365 1.315 input
    pin Q 5.175 0.765 5.655 1.275 output
    pin QN 6.95 1.105 7.215 1.615 output
    finish {CLK D VGND VNB VPB VPWR Q QN}
}
