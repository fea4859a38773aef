Library datasheet
=================

This page describes the cells of icdot that are drawn so far. Every cell sits on the hd row of the sky130 kit, 2.72 um high on the 0.46 um unithd site, with the supply rails, wells and implants where the hd cells have them. You place an icdot cell in a row of hd cells in either flip, and you place the kit's tap cells in the rows, because icdot cells carry no taps.

The areas on this page are the ``CELL.area_um2`` figures of ``signoff run signoff/icdot.toml`` as ``make ci`` runs it. The hd areas are the sizes in the kit's LEF.

icdot_clkinv_2
--------------

A clock inverter of drive 2. Its two nfets and three pfets are sized for equal rise and fall, and its input lands on gates only.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - A
     - input
     - clock in
   * - Y
     - output
     - Y = !A
   * - VPWR, VGND
     - supply
     - met1 rails
   * - VPB, VNB
     - body
     - nwell and substrate

.. list-table:: Devices
   :header-rows: 1

   * - Device
     - Model
     - W (um)
     - L (um)
     - Count
   * - pull-down
     - nfet_01v8
     - 0.42
     - 0.15
     - 2
   * - pull-up
     - pfet_01v8_hvt
     - 1.0
     - 0.15
     - 3

icdot_dor4_1
------------

A footed domino OR4. While CLK is low, the precharge pfet pulls the dynamic node X to VPWR, the footer is off and Z is 0. While CLK is high, the footer conducts and any high input discharges X, so Z rises. Z then stays 1 until CLK falls. Nothing holds X low once an input has fallen again, so over a long evaluation X can leak back up and Z fall. You must not rely on Z holding after an input falls while CLK is high. The keeper, a long-channel pfet with its gate on Z, holds X high against leakage while no input is high.

You must drive each input from another domino gate or from a flop that changes only while CLK is low, because an input may only rise during evaluation. An input that falls must do so by CLK's rising half swing, and the Liberty's non-sequential setup of each input's fall is 0 for that reason. In the ``make char`` run that made the committed files, the transistors kept Z low for a fall up to 59 ps after CLK's half swing at tt and 0.01 ns slews, but the Verilog model cannot time that window, so neither view allows it. Synthesis must never pick this cell as ordinary logic, so you instantiate it explicitly.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - CLK
     - input
     - precharge while low, evaluate while high
   * - A, B, C, D
     - input
     - rise only while CLK is high
   * - Z
     - output
     - Z = CLK & (A | B | C | D), held at 1 until CLK falls
   * - VPWR, VGND
     - supply
     - met1 rails
   * - VPB, VNB
     - body
     - nwell and substrate

.. list-table:: Devices
   :header-rows: 1

   * - Device
     - Model
     - W (um)
     - L (um)
     - Count
   * - precharge
     - pfet_01v8_hvt
     - 0.42
     - 0.15
     - 1
   * - keeper
     - pfet_01v8_hvt
     - 0.42
     - 0.8
     - 1
   * - pull-down, one per input
     - nfet_01v8
     - 0.65
     - 0.15
     - 4
   * - footer
     - nfet_01v8
     - 0.65
     - 0.15
     - 1
   * - output pull-up
     - pfet_01v8_hvt
     - 1.0
     - 0.15
     - 2
   * - output pull-down
     - nfet_01v8
     - 0.42
     - 0.15
     - 1

The Verilog model follows the gate: Z is 0 while CLK is 0, becomes 1 once an input is 1 while CLK is 1, and keeps that 1 until CLK falls. When an input falls while CLK is 1, the model prints a warning that names the instance and the input, because that input breaks the rule above. If no other input is 1 after the fall, Z becomes unknown until CLK falls, because the transistors give 0 for a fall soon after CLK rises and 1 for a later one. An input that rises after that makes Z 1 again.

The cell takes 8 sites, 10.010 um2, the area goal of the specification. One nfet strip runs Z, the output nfet, VGND, the footer, the foot, A, X, B, the foot, C, X, D and the foot. Above it, the pfet row holds the output inverter's two fingers, the precharge pfet on the footer's poly column and the keeper, whose 0.8 um channel takes the width of two pull-downs. The input contacts sit 0.48 um apart in the hd nitride band, because the keeper's poly leaves no room for a second row of contacts. Two met1 lines carry Z to the keeper's gate and X to the pull-down drains. Every signal pin has two met1 access points on the site grid.

icdot_dao21_1
-------------

A footed domino AND-OR, Z = CLK & ((A1 & A2) | B1). It works as icdot_dor4_1 does. While CLK is low, the precharge pfet pulls the dynamic node X to VPWR, the footer is off and Z is 0. While CLK is high, the footer conducts, and X discharges through B1 or through the stack of A1 and A2 when the function is true, so Z rises. Z then stays 1 until CLK falls, and as in icdot_dor4_1 nothing holds X low once an input has fallen again. The keeper, a long-channel pfet with its gate on Z, holds X high against leakage while the function is false.

A1 is the nfet of the stack next to X, with its drain on X and its source on the stack's inner node, and A2 lies below it towards the footer. When A1 rises during evaluation while A2 is low, the inner node shares its charge with X, and the dao21_share rows of the specification bound how far X falls. The input rules of icdot_dor4_1 apply. Each input may only rise during evaluation and must fall by CLK's rising half swing, and you instantiate the cell explicitly.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - CLK
     - input
     - precharge while low, evaluate while high
   * - A1, A2, B1
     - input
     - rise only while CLK is high
   * - Z
     - output
     - Z = CLK & ((A1 & A2) | B1), held at 1 until CLK falls
   * - VPWR, VGND
     - supply
     - met1 rails
   * - VPB, VNB
     - body
     - nwell and substrate

.. list-table:: Devices
   :header-rows: 1

   * - Device
     - Model
     - W (um)
     - L (um)
     - Count
   * - precharge
     - pfet_01v8_hvt
     - 0.42
     - 0.15
     - 1
   * - keeper
     - pfet_01v8_hvt
     - 0.42
     - 0.8
     - 1
   * - stack, A1 next to X and A2 below it
     - nfet_01v8
     - 0.65
     - 0.15
     - 2
   * - pull-down B1
     - nfet_01v8
     - 0.65
     - 0.15
     - 1
   * - footer, drawn as two fingers of 0.65 um
     - nfet_01v8
     - 1.3
     - 0.15
     - 1
   * - output pull-up
     - pfet_01v8_hvt
     - 1.0
     - 0.15
     - 2
   * - output pull-down
     - nfet_01v8
     - 0.42
     - 0.15
     - 1

The footer is twice as wide as icdot_dor4_1's, because it is in series with the stack, and the A1 with A2 path then meets the keeper delay limit with margin. ``doc/characterisation.rst`` gives the sizing runs.

The Verilog model follows the gate: Z is 0 while CLK is 0, becomes 1 once (A1 & A2) | B1 is 1 while CLK is 1, and keeps that 1 until CLK falls. When an input falls while CLK is 1, the model prints a warning that names the instance and the input, whether or not Z has risen. If the fall turns the pull-down off, so that (A1 & A2) | B1 was 1 before it and is not 1 after it, Z becomes unknown until CLK falls, and a path that turns on later makes Z 1 again. A fall that finds the pull-down already off, as A1 falling while A2 is 0, leaves Z at 0.

The cell takes 8 sites, 10.010 um2, the area goal of the specification. One nfet strip runs Z, the output nfet, VGND, the first footer finger, the foot, A2, the stack's inner node without a contact, A1, X, B1, the foot, the second footer finger and VGND. Above it, the pfet row holds the output inverter's two fingers, the precharge pfet on the first footer finger's poly column and the keeper, as in icdot_dor4_1. The input contacts sit in the hd nitride band, and a met1 line at the 1.19 um track joins CLK to the second footer finger's contact. It narrows to 0.14 um between its two contacts, so that A2 and B1 keep their met1 access at the 1.53 um track. Two more met1 lines carry Z to the keeper's gate and X to the pull-down drain. Every signal pin has two or more met1 access points on the site grid: CLK has 4, A1, A2 and B1 have 2 each, and Z has 4, of which 2 lie clear of the X line.

Against sky130_fd_sc_hd__a21o_1, icdot_dao21_1 takes 8 sites where a21o_1 takes 6. In the ``make char`` run of the branch that added the cell, interpolated at a 0.1 ns input slew and a 5 fF load by ``scripts/hd_compare.tcl``, A1 to Z rises in 149 ps, A2 to Z in 151 ps and B1 to Z in 131 ps at tt, against 130, 133 and 104 ps for a21o_1's rising X and 183, 204 and 180 ps for its falling X. At ss the icdot arcs take 225, 232 and 188 ps, against a21o_1's 236, 246 and 173 ps rising and 318, 348 and 308 ps falling. At tt the domino gate rises 18 to 27 ps after a21o_1 does, and at ss it rises 11 to 14 ps sooner through the stack and 15 ps later through B1. It never falls through an input, because precharge brings Z low instead. In the quiet state in which the Liberty takes them, with CLK low, its inputs load 0.86 to 0.97 fF against a21o_1's 2.33 to 2.42 fF, but its CLK pin loads 3.16 fF at tt, and CLK to Z falls in 352 ps at tt and 565 ps at ss.

icdot_dfxtp_1
-------------

A rising-edge D flip-flop built from two transmission-gate latches. One clock inverter makes CLKB, and CLK drives the gates directly. D passes an input inverter, so that it lands on gates only, and Q and QN come from separate inverters outside the storage loops. The cell is drawn, clean in layout sign-off and characterised at tt and ss. ``doc/characterisation.rst`` compares its clock-to-Q, setup and hold with hd's dfxtp_1, and ``reports/setup_hold.md`` lists its setup and hold tables.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - CLK
     - input
     - Q takes D on the rising edge
   * - D
     - input
     - data
   * - Q
     - output
     - the stored value
   * - QN
     - output
     - the inverse of Q
   * - VPWR, VGND
     - supply
     - met1 rails
   * - VPB, VNB
     - body
     - nwell and substrate

The layout places, from left to right, the input inverter, the master gate pair, the master loop inverters, the slave gate pair, the slave loop and Q inverters, the QN inverter and the clock inverter. Two met1 lines carry CLK and CLKB over the four transmission gates, and two short met1 jumpers carry M and S. The input and forward inverter pfets are single fingers of 1.0 um, the height of the pfet row, and the clock inverter's pfet of 1.47 um is split into two fingers.

Comparison with hd
------------------

The tables below come from ``scripts/hd_compare.tcl``, which ``make views`` runs on the committed Liberty files of icdot and the kit's hd Liberty files for the same corners. The committed Liberty files are those of the ``make char`` run that renewed the views last, and the rebuilt check of every ``signoff run`` compares them with a fresh characterisation. Every figure is interpolated linearly at a 0.1 ns input slew (20% to 80%) and a 5 fF load. Energy is the internal energy of one rising plus one falling output, without the load's CV\ :sup:`2`. A domino input arc has only a rising output, so its energy is that of the rise alone. The icdot energy counts the charge drawn from VPWR and from the n-well supply VPB. The area is the Liberty area, which equals the ``CELL.area_um2`` figure of ``signoff run``. The input capacitance is the Liberty figure, taken with the cell in a quiet state, which for a domino cell has CLK low.

.. include:: hd_comparison.rst

icdot_clkinv_2 matches clkinv_2 in area, rises within 1 ps of its delay, falls 4 ps sooner at tt and takes the same energy within 1% at tt.

icdot_dor4_1 evaluates about as fast as or4_1 rises, and its Z never falls through an input, because precharge brings Z low instead. The CLK to Z fall through precharge replaces or4_1's much slower input fall, which is what makes a domino chain fast. The price is the clock load on CLK, about twice that of an input, and the clock energy of every cycle. The 8-site floorplan of the current cell took the total wiring capacitance of signoff's ``icdot_dor4_1.wiring_fF`` figure from 5.64 to 5.58 fF, but the share on Z rose from 0.90 to 1.48 fF and on X from 1.17 to 1.43 fF, because two met1 lines now carry Z to the keeper and X to the pull-down drains. The pex runs of the 11-site and the 8-site layout gave these figures. Against the 11-site cell, the input to Z rise is 6 ps slower at tt (144 against 139 ps) and the energy of an evaluation 10% higher.

icdot_dfxtp_1 has the area of dfxbp_1, the hd flip-flop that also has an inverted output, and 1.2 times that of dfxtp_1. Its pfet row holds 13 gates, with two fingers only on the clock inverter. The 19-site floorplan took signoff's ``icdot_dfxtp_1.wiring_fF`` figure from 13.97 to 12.93 fF in the pex runs of the two layouts. Against the 21-site cell, in the ``make char`` runs of both at 0.1 ns and 5 fF, clock-to-Q of a falling Q grew from 198 to 208 ps at tt, because the M and S inverters' pfets narrowed from 1.26 to 1.0 um, while the rising Q stayed at 315 ps. Setup moved by 3 ps or less, the energy of a clock event fell by 3%, and CLK now loads 7.28 fF instead of 7.57 fF.

icdot_dao21_1 rises about 20 ps after a21o_1 at tt and sooner through the stack at ss, and loads each input less than half as much in the quiet state with CLK low. Its CLK pin carries the doubled footer, which is why its clock load is nearly twice that of icdot_dor4_1.
