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

A footed domino OR4. While CLK is low, the precharge pfet pulls the dynamic node X to VPWR, the footer is off and Z is 0. While CLK is high, the footer conducts and any high input discharges X, so Z rises. Z then stays 1 until CLK falls, even if the input falls again, because X cannot recover during evaluation. The keeper, a long-channel pfet with its gate on Z, holds X high against leakage while no input is high.

You must drive each input from another domino gate or from a flop that changes only while CLK is low, because an input may only rise during evaluation. Synthesis must never pick this cell as ordinary logic, so you instantiate it explicitly.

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

The Verilog model follows the gate: Z is 0 while CLK is 0, becomes 1 once an input is 1 while CLK is 1, and keeps that 1 until CLK falls. When an input falls while CLK is 1, the model prints a warning that names the instance and the input, because that input breaks the rule above.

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

Area against hd
---------------

.. list-table::
   :header-rows: 1

   * - icdot cell
     - Area (um2)
     - Sites
     - Nearest hd cell
     - hd area (um2)
     - hd sites
   * - icdot_clkinv_2
     - 5.005
     - 4
     - sky130_fd_sc_hd__clkinv_2
     - 5.005
     - 4
   * - icdot_dor4_1
     - 10.010
     - 8
     - sky130_fd_sc_hd__or4_1
     - 7.507
     - 6
   * - icdot_dfxtp_1
     - 23.773
     - 19
     - sky130_fd_sc_hd__dfxbp_1 (Q and Q_N)
     - 23.773
     - 19
   * - icdot_dfxtp_1
     - 23.773
     - 19
     - sky130_fd_sc_hd__dfxtp_1 (Q only)
     - 20.019
     - 16

icdot_dor4_1 is 1.3 times the area of or4_1. It holds ten devices against or4_1's ten on one nfet strip and one pfet row, but its keeper has a 0.8 um channel, and its input contacts sit 0.48 um apart in the hd nitride band, because the keeper's poly leaves no room for a second row of contacts. Two met1 lines carry Z to the keeper's contact and the dynamic node to the pull-down drains.

icdot_dfxtp_1 has the area of dfxbp_1, the hd flip-flop that also has an inverted output, and 1.2 times that of dfxtp_1. Its pfet row holds 13 gates, with two fingers only on the clock inverter.

Delay and energy against hd
---------------------------

The icdot figures come from ``lib/icdot__tt_025C_1v80.lib`` and ``lib/icdot__ss_100C_1v60.lib``, which ``make char`` writes from the extracted netlists and ``make views`` copies into ``lib/``. The hd figures come from the kit's Liberty files for the same corners. Both are interpolated linearly at a 0.1 ns input slew and a 5 fF load. Energy is the internal energy of one rising plus one falling output, without the load's CV\ :sup:`2`. The icdot energy counts the charge drawn from VPWR and from the n-well supply VPB.

.. list-table:: tt, 1.80 V, 25 C
   :header-rows: 1

   * - Arc
     - icdot rise (ps)
     - icdot fall (ps)
     - icdot energy (fJ)
     - hd arc
     - hd rise (ps)
     - hd fall (ps)
     - hd energy (fJ)
   * - icdot_clkinv_2 A to Y
     - 65
     - 57
     - 9.74
     - clkinv_2 A to Y
     - 64
     - 61
     - 9.73
   * - icdot_dor4_1 A to Z
     - 139
     - none
     - 17.76 (rise only)
     - or4_1 A to X
     - 132
     - 551
     - 21.67
   * - icdot_dor4_1 CLK to Z
     - 146
     - 364
     - 47.00
     - none
     -
     -
     -

.. list-table:: ss, 1.60 V, 100 C
   :header-rows: 1

   * - Arc
     - icdot rise (ps)
     - icdot fall (ps)
     - icdot energy (fJ)
     - hd arc
     - hd rise (ps)
     - hd fall (ps)
     - hd energy (fJ)
   * - icdot_clkinv_2 A to Y
     - 81
     - 84
     - 8.36
     - clkinv_2 A to Y
     - 83
     - 97
     - 8.59
   * - icdot_dor4_1 A to Z
     - 205
     - none
     - 14.06 (rise only)
     - or4_1 A to X
     - 212
     - 1263
     - 18.07
   * - icdot_dor4_1 CLK to Z
     - 221
     - 588
     - 37.54
     - none
     -
     -
     -

At tt, icdot_clkinv_2 rises within 3% of clkinv_2's delay, falls 7% sooner and takes the same energy within 1%. icdot_dor4_1 evaluates about as fast as or4_1 rises, and its Z never falls through an input, because precharge brings Z low instead. The CLK to Z fall of 364 ps at tt replaces or4_1's 551 ps input fall, which is what makes a domino chain fast. The price is the clock load, 1.67 fF on CLK against 0.82 fF on A, and the clock energy of every cycle.
