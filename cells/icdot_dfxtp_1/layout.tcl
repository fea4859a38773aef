# icdot_dfxtp_1 layout

# A generator that is not kept wrote this script once. Its coordinates
# are now the source of the layout and are edited here by hand.

# Left to right: D inverter, master pair, MF and M inverters, slave pair,
# SF and Q inverters, S and QN inverters, clock inverter. In each pair the
# two CLKB gates share one poly column (T1N under T2P, T4N under T3P) and the
# node between the pair crosses that column in li1. The CLK gates take
# contacts below the pfet row, the CLKB gates above it, and two met1 lines
# join them. Short met1 jumpers carry M and S to their inverters.
#
# The master pfet row sits 45 nm above the usual edge so that the MB poly
# from MFP to MFN passes between it and the CLK contact of T2N.
#
# The nitride poly cut around the clock inverter's contact runs out to the
# right edge, where it merges with a neighbour's cut that reaches below the
# hd band, as icdot_clkinv_2's and icdot_dor4_1's do at their left edges.

namespace eval icdot::template {
    begin icdot_dfxtp_1 21

    # diffusions
    rect pdiff 0.135 1.485 1.25 2.115
    rect pdiff 1.25 1.53 2.8 1.95
    rect pdiff 2.625 1.855 2.95 2.485
    rect pdiff 2.95 1.855 3.815 2.485
    rect pdiff 4.085 1.485 5.77 1.905
    rect pdiff 5.5 1.485 6.205 2.485
    rect pdiff 6.475 1.855 7.665 2.485
    rect pdiff 7.415 1.485 8.1 2.485
    rect pdiff 8.37 1.75 9.52 2.485
    rect ndiff 0.565 0.235 1.25 0.875
    rect ndiff 1.25 0.235 3.13 0.655
    rect ndiff 3.13 0.235 3.78 0.875
    rect ndiff 3.78 0.235 5.52 0.655
    rect ndiff 5.52 0.235 6.205 0.885
    rect ndiff 6.905 0.235 7.415 0.875
    rect ndiff 7.415 0.235 8.1 0.885
    rect ndiff 8.37 0.235 9.09 0.655

    # D inverter
    rect poly 0.85 0.105 1 2.245
    rect poly 0.42 0.985 0.57 2.245
    rect poly 0.42 0.985 1 1.315
    gate scpmoshvt 0.495 1.485 2.115
    gate scpmoshvt 0.925 1.485 2.115
    gate scnmos 0.925 0.235 0.875

    # master pair
    rect poly 1.325 0.985 1.475 2.08
    rect poly 1.265 0.985 1.535 1.315
    rect poly 1.755 0.105 1.905 2.435
    rect poly 1.695 2.105 1.965 2.435
    rect poly 2.185 0.105 2.335 1.095
    rect poly 2.125 0.765 2.395 1.095
    gate scpmoshvt 1.4 1.53 1.95
    gate scpmoshvt 1.83 1.53 1.95
    gate scnmos 1.83 0.235 0.655
    gate scnmos 2.26 0.235 0.655

    # MF inverter
    rect poly 2.4 1.305 2.55 2.08
    rect poly 2.4 1.305 2.765 1.455
    rect poly 2.615 0.105 2.765 1.455
    rect poly 2.765 0.985 3.075 1.315
    gate scpmoshvt 2.475 1.53 1.95
    gate scnmos 2.69 0.235 0.655

    # M inverter
    rect poly 2.95 1.63 3.1 2.615
    rect poly 3.38 0.105 3.53 2.615
    rect poly 2.95 1.63 3.53 1.78
    rect poly 3.445 0.985 3.715 1.315
    gate scpmoshvt 3.025 1.855 2.485
    gate scpmoshvt 3.455 1.855 2.485
    gate scnmos 3.455 0.235 0.875

    # slave pair
    rect poly 4.415 0.105 4.565 2.39
    rect poly 4.355 2.06 4.625 2.39
    rect poly 3.985 0.105 4.135 1.315
    rect poly 3.925 0.985 4.195 1.315
    rect poly 4.845 0.985 4.995 2.035
    rect poly 4.785 0.985 5.055 1.315
    gate scpmoshvt 4.49 1.485 1.905
    gate scpmoshvt 4.92 1.485 1.905
    gate scnmos 4.49 0.235 0.655
    gate scnmos 4.06 0.235 0.655

    # SF and Q inverters on SB
    rect poly 5.275 0.105 5.425 2.035
    rect poly 5.77 0.105 5.92 2.615
    rect poly 5.275 0.985 6.535 1.135
    rect poly 6.265 0.985 6.535 1.315
    gate scpmoshvt 5.35 1.485 1.905
    gate scnmos 5.35 0.235 0.655
    gate scpmoshvt 5.845 1.485 2.485
    gate scnmos 5.845 0.235 0.885

    # S and QN inverters on S
    rect poly 6.76 1.57 6.91 2.615
    rect poly 7.19 0.105 7.34 2.615
    rect poly 7.665 0.105 7.815 2.615
    rect poly 6.76 1.57 7.34 1.72
    rect poly 7.34 0.995 7.665 1.325
    gate scpmoshvt 6.835 1.855 2.485
    gate scpmoshvt 7.265 1.855 2.485
    gate scnmos 7.265 0.235 0.875
    gate scpmoshvt 7.74 1.485 2.485
    gate scnmos 7.74 0.235 0.885

    # clock inverter
    rect poly 8.655 0.105 8.805 2.615
    rect poly 9.085 0.985 9.235 2.615
    rect poly 8.655 1.47 9.235 1.62
    rect poly 9.15 0.985 9.42 1.315
    gate scpmoshvt 8.73 1.75 2.485
    gate scpmoshvt 9.16 1.75 2.485
    gate scnmos 8.73 0.235 0.655

    # diffusion contacts
    foreach {x y} {
        0.71 0.4 1.14 0.445 2.045 0.43 2.475 0.43 2.94 0.36 3.67 0.445
        4.275 0.445 5.135 0.445 5.6 0.4 6.06 0.4 6.06 0.76 7.05 0.445
        7.48 0.4 7.955 0.4 7.955 0.76 8.515 0.4 8.945 0.445
    } {
        cut ndiffc $x $y
    }
    foreach {x y} {
        0.28 1.8 0.71 1.97 1.14 1.66 1.615 1.74 2.26 1.74 2.75 2.25 3.24 2.17
        3.67 2.17 4.23 1.695 4.705 1.695 5.135 1.695 5.635 2.25 6.06 1.62
        6.06 1.96 6.06 2.3 6.62 2.17 7.05 2.17 7.48 2.17 7.955 1.62
        7.955 1.96 7.955 2.3 8.515 2.17 8.945 2.225 9.375 2.17
    } {
        cut pdiffc $x $y
    }

    # poly contacts
    foreach {x y} {
        0.69 1.15 1.4 1.15 1.83 2.27 2.26 0.93 2.94 1.15 3.58 1.15 4.06 1.15
        4.49 2.225 4.92 1.15 6.4 1.15 7.5 1.16 9.285 1.15
    } {
        cut polycont $x $y
    }

    # li1: ground
    rect locali 0.625 0 0.795 0.565
    rect locali 2.855 0 3.025 0.525
    rect locali 5.515 0 5.685 0.565
    rect locali 7.395 0 7.565 0.565
    rect locali 8.43 0 8.6 0.565

    # li1: power
    rect locali 0.545 1.885 0.875 2.055
    rect locali 0.625 1.885 0.795 2.72
    rect locali 2.665 2.085 2.835 2.72
    rect locali 3.585 2.005 3.755 2.72
    rect locali 5.55 2.085 5.72 2.72
    rect locali 6.535 2.005 6.705 2.72
    rect locali 7.395 2.005 7.565 2.72
    rect locali 8.43 2.005 8.6 2.72
    rect locali 9.29 2.005 9.46 2.72

    # li1: D
    rect locali 0.605 0.765 0.775 1.315

    # li1: DB
    rect locali 0.975 0.28 1.145 1.745
    rect locali 1.055 0.28 1.225 0.61
    rect locali 0.975 1.575 1.305 1.745
    rect locali 0.195 1.485 1.145 1.655
    rect locali 0.195 1.485 0.365 1.965

    # li1: M
    rect locali 1.835 0.28 2.005 1.825
    rect locali 1.96 0.265 2.13 0.595
    rect locali 1.53 1.575 1.7 1.905
    rect locali 1.53 1.575 2.005 1.825
    rect locali 3.495 0.985 3.665 1.315

    # li1: MF
    rect locali 2.39 0.265 2.56 0.595
    rect locali 2.39 0.345 2.685 0.515
    rect locali 2.515 0.345 2.685 1.825
    rect locali 2.175 1.575 2.345 1.905
    rect locali 2.345 1.655 2.685 1.825

    # li1: MB
    rect locali 2.855 0.985 3.155 1.315
    rect locali 3.155 0.635 3.325 2.335
    rect locali 3.155 0.635 3.755 0.805
    rect locali 3.585 0.28 3.755 0.805
    rect locali 3.155 1.61 4.315 1.78
    rect locali 4.145 1.53 4.315 1.86

    # li1: S
    rect locali 4.11 0.36 4.665 0.53
    rect locali 4.495 0.36 4.665 1.78
    rect locali 4.495 1.61 4.87 1.78
    rect locali 7.415 0.99 7.585 1.33

    # li1: SF
    rect locali 5.05 0.28 5.22 0.61
    rect locali 5.05 0.36 5.345 0.53
    rect locali 5.175 0.36 5.345 1.78
    rect locali 5.05 1.53 5.22 1.86
    rect locali 5.05 1.61 5.345 1.78

    # li1: SB
    rect locali 6.315 0.985 6.485 1.315
    rect locali 6.485 1.065 6.965 1.235
    rect locali 6.965 0.28 7.135 2.335

    # li1: Q
    rect locali 5.975 0.315 6.145 2.465
    rect locali 5.895 0.315 6.225 0.485
    rect locali 5.665 0.765 6.145 1.275

    # li1: QN
    rect locali 7.87 0.315 8.04 2.465
    rect locali 7.79 0.315 8.12 0.485
    rect locali 7.87 1.105 8.135 1.615

    # li1: CLK
    rect locali 1.315 0.985 1.485 1.315
    rect locali 2.175 0.765 2.345 1.095
    rect locali 3.975 0.985 4.145 1.315
    rect locali 4.835 0.985 5.005 1.315
    rect locali 9.2 0.985 9.515 1.315
    rect locali 9.345 0.425 9.515 1.615

    # li1: CLKB
    rect locali 1.665 2.14 1.995 2.355
    rect locali 4.325 2.14 4.655 2.31
    rect locali 8.86 0.28 9.03 2.39

    # met1: CLK line
    foreach {x y} {1.4 1.15 2.26 0.93 4.06 1.15 4.92 1.15 9.43 0.51} {
        cut viali $x $y
    }
    rect metal1 1.255 1.035 1.545 1.265
    rect metal1 2.115 0.815 2.405 1.045
    rect metal1 3.915 1.035 4.205 1.265
    rect metal1 4.775 1.035 5.065 1.265
    rect metal1 9.285 0.395 9.575 0.625
    rect metal1 1.255 0.86 1.545 1.15
    rect metal1 1.4 0.86 2.26 1
    rect metal1 2.19 0.44 2.33 0.93
    rect metal1 2.19 0.44 4.13 0.58
    rect metal1 3.99 0.44 4.13 1.08
    rect metal1 4.06 1.08 4.92 1.22
    rect metal1 4.85 0.44 4.99 1.08
    rect metal1 4.85 0.44 9.43 0.58

    # met1: CLKB line
    foreach {x y} {1.83 2.225 4.49 2.225 8.945 2.225} {
        cut viali $x $y
    }
    rect metal1 1.685 2.11 9.09 2.34

    # met1: M and S jumpers
    foreach {x y} {1.92 1.535 3.58 1.15 4.58 1.535 7.5 1.16} {
        cut viali $x $y
    }
    rect metal1 1.775 1.42 2.065 1.65
    rect metal1 3.435 1.035 3.725 1.265
    rect metal1 4.435 1.42 4.725 1.65
    rect metal1 7.355 1.045 7.645 1.275
    rect metal1 1.92 1.465 3.58 1.605
    rect metal1 3.51 1.15 3.65 1.605
    rect metal1 4.58 1.465 7.5 1.605
    rect metal1 7.43 1.16 7.57 1.605

    # nitride poly cut band
    npc 0 0.975 9.66 1.345
    npc 0.505 0.965 0.875 1.345
    npc 1.215 0.965 1.585 1.345
    npc 2.755 0.965 4.245 1.345
    npc 4.735 0.965 5.105 1.345
    npc 6.215 0.965 6.585 1.345
    npc 9.1 0.965 9.66 1.345
    npc 1.645 2.085 2.015 2.455
    npc 2.075 0.745 2.445 1.115
    npc 4.305 2.04 4.675 2.41

    pin CLK 9.345 0.425 9.515 1.615 input
    pin D 0.605 0.765 0.775 1.315 input
    pin Q 5.665 0.765 6.145 1.275 output
    pin QN 7.87 1.105 8.135 1.615 output
    finish {CLK D VGND VNB VPB VPWR Q QN}
}
