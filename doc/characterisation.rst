Characterisation
================

This page describes how the library's cells are measured and what the measurements gave. It covers the Liberty characterisation of icdot_clkinv_2, icdot_dor4_1, icdot_dao21_1 and icdot_dfxtp_1, the sizing of icdot_dao21_1, and the design study of icdot_dfxtp_1, the transmission-gate flip-flop that launches and captures the domino gates, on its schematic and after extraction.

Liberty characterisation
------------------------

``icdot::char CELL -corner C`` characterises one cell on the netlist that ``signoff extract`` writes, which is the netlist that ``signoff run`` simulates again. It runs one interactive ngspice session in ``build/char/CELL/C``, with the kit's combined models loaded once, and writes ``build/lib/C/CELL.lib``. A flip-flop's constraints run in a second session of their own. ``icdot::char -merge -corner C`` joins the cells in the configuration's order into ``build/lib/icdot__tt_025C_1v80.lib`` or ``build/lib/icdot__ss_100C_1v60.lib``, and ``icdot::verilog CELL`` writes ``build/verilog/CELL.v`` with specify delays from the tt file. ``make char`` runs all of them, with ``make -j`` over cells and corners and the flip-flops and domino cells first. ``make views`` copies the results over ``lib/`` and ``verilog/``, and ``signoff run`` compares the two in its rebuilt check.

.. list-table:: What the tables hold
   :header-rows: 1

   * - Quantity
     - How it is measured
   * - Delay and output slew
     - 7 input slews by 7 loads, the slew index of the hd library and the load index of the nearest hd cell (clkinv_2, or4_1, a21o_1, and for the flip-flop's Q and QN the Q and Q_N of dfxbp_1). Inputs are straight ramps whose 20% to 80% time is the slew. Delays run from 50% to 50%, output slews are 20% to 80% times.
   * - Internal energy
     - the charge drawn from VPWR and from the n-well supply VPB over each transition times VDD, less the leakage over that time, and less the CV\ :sup:`2` of each output load that the transition charges. VPB counts because it sits on VPWR in every row, and the drain junctions to the well charge from it. Where one clock event switches several outputs, as Q and QN, the rest is split evenly between them, so that a power tool that adds the outputs' energies counts the event once.
   * - Pin capacitance
     - charge over swing on a 0.1225 ns rising and falling ramp, with the cell in a quiet state. The Liberty capacitance is the greater of the two. A domino cell's quiet state has CLK low, so for a domino input this leaves out the charge that X and Z couple back through the gate while the input rises during evaluation, and a gate that drives a domino input sees more load in use than the Liberty gives.
   * - Leakage
     - power from every source, supplies, wells and input drivers, in every input state, once the state has settled
   * - Setup and hold
     - the search described under "How the flip-flop is measured", over 3 CLK slews by 3 D slews

Each table point is one transient. The output must be back at its rail before every edge, or the run stops, so a load too large for the settling time cannot pass unnoticed.

Only the domino cells carry ``dont_use``, because a data signal on their CLK pin breaks the domino rule. Synthesis may map registers onto icdot_dfxtp_1 and inverters onto icdot_clkinv_2. ``tests/synth.test`` maps a counter with Yosys onto the committed tt file and the hd cells, and every register bit becomes an icdot_dfxtp_1.

Domino cells
~~~~~~~~~~~~

icdot_dor4_1 and icdot_dao21_1 have three kinds of arc. CLK to Z rising is evaluation with the inputs already high. CLK to Z falling is precharge. Each input to Z rising is an input that rises during evaluation. The side states come from the Liberty function, so the same recipe serves every domino cell. The CLK side states are the minimal sets of high inputs that make the function true, from which no input can fall without making it false, and all inputs high. An input's side states are every set of the other inputs with which that input alone decides the function. A transient holds one cycle per CLK side state, high when CLK rises, and then one cycle per input and side state, with the input rising during evaluation. The side state inputs rise during the precharge with the table's own slew and reach their rail 0.5 ns before CLK's ramp starts, at every slew, so a CLK arc never holds a pull-down that is still turning on. A table holds the slowest side state at each point. Which CLK side state is slowest depends on the CLK slew. In runs of ``benches/dor4_clk_rise.spice`` at tt, a single input high is slower than all four by 14 to 20 ps at the 0.01 ns slew, while at the 1.5 ns slew all four high is slower by 2.7 ps at 0.5 fF and 6.8 ps at 168 fF. All inputs high is slowest for the precharge, because every pull-down then fights the precharge pfet while the footer turns off.

.. list-table:: Side states that the characterisation log prints
   :header-rows: 1

   * - Cell
     - CLK side states
     - Input side states
   * - icdot_dor4_1
     - D, C, B and A alone, and all inputs high
     - every input with the others low
   * - icdot_dao21_1
     - B1 alone, A1 with A2, and all inputs high
     - A1 with A2 high, A2 with A1 high, and B1 with no other input high, with A2 high and with A1 high

For icdot_dao21_1, A1 with A2 is the slower CLK side state, because the stack and the footer put three nfets in series. B1 rises slowest with A1 high, since the stack's inner node then hangs on X and discharges with it.

A precharge state's leakage comes from the DC operating point, because a transient still sees the foot charging through a subthreshold pull-down hundreds of nanoseconds later. An evaluation state in which the function is false has a second DC solution with X low, so that state is reached through a precharge and a rising CLK, and its leakage is read from the transient. The transient lasts 100 us with a maximum step of 1 us, and the mean power over 90 to 100 us must agree with that over 40 to 50 us within 1%, or the run stops with a line that names the state. Z must also sit at the function's value at the end. The windows lie that late because of icdot_dao21_1's stack. With A1 high and A2 low, the precharge charges the inner node only to a threshold below VDD, and X then charges it further through A1 in its subthreshold region for microseconds. Read 9 to 10 ns after CLK rose, as before, that state gave 3.73 nW at tt, and settled it gives 0.024 nW, as the same state does in precharge. The figures of icdot_dor4_1 moved by less than 0.01%.

Both domino cells also have the setup of each input's falling edge to CLK rising, minimum pulse widths on CLK and the energy of CLK alone, measured in a session of their own with Z at 5 fF. You find them in Liberty as a non_seq_setup_rising group with a fall_constraint table on each input, over CLK slew and input slew, a min_pulse_width group on CLK, and an internal_power group on CLK.

.. list-table:: Domino timing checks and clock energy
   :header-rows: 1

   * - Figure
     - Stimulus
     - A point passes when
   * - Setup of an input's fall
     - An evaluation with every input low but the input's side state grounds the foot. The input rises as CLK falls and stays high through the precharge, with its side state high throughout and the other inputs low, and falls at the CLK edge plus the shift. An input with several side states gets, at each table point, the largest setup over them, the strictest. Liberty holds the figure raised to 0.
     - Z stays at or below 10% of VDD from the start of CLK's ramp to the end of the evaluation.
   * - CLK high pulse
     - The slowest minimal CLK side state, found per CLK slew from one reference transient, is high when CLK rises.
     - Z crosses 90% of VDD rising before CLK starts to fall.
   * - CLK low pulse
     - Every input is high through the evaluation before and through the precharge.
     - X crosses 95% of VDD rising before CLK starts to rise.
   * - CLK energy
     - Every input is low, so Z does not switch. One transient per slew.
     - Z stays at ground. The figure is each edge's supply energy, VPWR and VPB, less leakage.

The measured setups are negative, because the pull-down needs time to take X down. In the ``make char`` run that made the committed files, at tt and 0.01 ns slews, an input of icdot_dor4_1 may fall up to 59 ps after CLK's 50% point and Z still stays low. The figures of icdot_dao21_1 at that point are 64 ps for A1, 59 ps for A2 and 43 ps for B1, whose single nfet takes X down soonest, and the measured windows grow to 0.45 ns and more at 1.5 ns slews. The Liberty figure is the measured one raised to 0, so every table of these cells holds 0. An input may fall only while CLK is low, and the Verilog models make Z unknown for a fall while CLK is high, because they cannot tell a fall inside the window from a later one, which the transistors answer with Z at 1. A timing tool then flags any fall after CLK's rising half swing. The characterisation log prints the measured tables. Widths run from 50% to 50% of the two CLK edges, and a width is never shorter than its ramp, so at 0.5 and 1.5 ns the widths are mostly the ramps themselves, as in hd. The CLK energy is negative on the rising edge and positive on the falling edge, about 2 fJ each at tt. CLK couples X above VDD through the precharge pfet as it rises and below as it falls, and the precharge pfet returns that charge to VPWR and then draws it again. A power tool that adds the CLK pin's energy to the CLK to Z arc's counts the edge twice where Z switches, about 2 fJ on 40 fJ.

Signoff's arcs check notes the non-sequential setups and the domino pulse widths as not simulated, because no allowed input sequence shows them, and the pending list says so. ``tests/domino_timing.test`` stands in with second decks that step the input's fall, the CLK high width and the CLK low width in 2 ps around one table point each, ``benches/dor4_setup_sweep.spice`` and ``benches/dor4_width_sweep.spice``, and with ``benches/dor4_clock_energy.spice``, which toggles CLK at 100 MHz. The setup sweep is compared with the characteriser's own search at that point, run again by the test, since the table holds 0. In a run of the test on the committed files at tt, the setup sweep passes up to 273 ps after CLK where the search measures 273 ps, the high pulse sweep gives 178 ps against the table's 180 ps, the low pulse sweep 488 ps against 488 ps, and the energy deck -2.111 and 2.111 fJ against the table's -2.067 and 2.085 fJ.

Flip-flops
~~~~~~~~~~

icdot_dfxtp_1 has CLK to Q and CLK to QN tables, each with the other output at its smallest load, setup and hold tables for each D edge over CLK slews and D slews of 0.01, 0.5 and 1.5 ns, as in the hd library, and leakage in each state of CLK, D and the stored Q. A clock-to-output transient captures 0, 1 and 0 on three rising edges, the first after 1 ns of CLK low, because the DC start of a flip-flop lies close to metastable. ``reports/setup_hold.md`` lists the constraints.

A flip-flop's recipe in ``tcl/icdot/char.tcl`` names its clock and data pins, its outputs with their functions (IQ or IQN) and load indexes, its slave storage node, which has the sense of Q, and any pins to tie, such as the set and reset of a flip-flop that has them. ``icdot::timing::bench`` writes the constraint bench from the recipe around the stimulus of ``benches/flop_timing.spice``, so a second flip-flop needs no bench of its own.

At one point, 0.1225 ns and the smallest loads, the Q and QN energies of one clock event add up, with Q's load, to the supply energy of that event in ``benches/dfxtp_energy.spice``, a separate deck that ``tests/check_deck.test`` runs. On the 19-site cell the test printed 34.67 fJ from the tables against 34.75 fJ from the deck for Q rising, and 26.37 fJ against 26.40 fJ for Q falling. The test allows 10%, and with the event counted in both outputs, as before this split, the sum reads about twice the deck's figure.

A flip-flop's leakage comes from each state held until it has settled. A rising CLK edge at 1 ns captures the stored Q, CLK falls again at 3 ns where the state has CLK low, and D moves to its value at 4 ns. The transient then runs to 2 us with a maximum step of 20 ns, and the Liberty figure is the mean power over 1.8 to 2 us. The mean over 0.8 to 1 us must agree with it within 1%, and Q must hold the stored value from 0.8 us to the end, or the run stops with a line that names the state. A figure of zero, which is what ngspice gives for a window without a time point, also stops the run. The state is reached through the clock edge rather than from a DC operating point, because a DC solution of a latch may hold the other value or sit at its metastable point. At tt without node sets, the operating point for CLK and D low lies at the metastable point and draws 46 uW.

``tclsh scripts/dfxtp_leakage.tcl tt`` and ``tclsh scripts/dfxtp_leakage.tcl ss`` run this method on ``build/extracted/icdot_dfxtp_1.spice`` and print each state beside the figure in ``lib/``. When the method came in, on the 21-site cell, the settled figures agreed within 0.001% in every state with the former figures, read 5 ns after the last edge, so icdot_dfxtp_1 settles within those 5 ns. On the 19-site cell the script prints the figures of ``lib/`` in all eight states at tt and ss. The method guards cells that settle more slowly. ``tests/leakage.test`` compares the state !CLK&D&!Q at tt with ``benches/dfxtp_leakage.spice``, a separate deck that sets the state with its own edges, holds it to 2 us and averages the power over 1.5 to 2 us. Both gave 0.07822 nW on the 19-site cell, and the test allows 20%.

icdot_dfxtp_1 also has minimum pulse widths on CLK, in a min_pulse_width group over the three CLK slews, and the energy of CLK and D edges that leave Q alone, in internal_power groups on both pins.

.. list-table:: Flip-flop pulse widths and pin energy
   :header-rows: 1

   * - Figure
     - How it is measured
   * - CLK high pulse
     - D moves to the new value half the low phase before the rising edge, and CLK falls the width later, 50% to 50%. Q must reach the new value with at most 10% push-out over a normal high phase, never return past half swing and end within 10% of its rail 1.5 ns after CLK fell, for both values.
   * - CLK low pulse
     - CLK rises and keeps the old value, D moves 0.3 ns after that ramp ends, and CLK falls and rises again the width later. The same bounds apply from the second rising edge, for both values.
   * - CLK energy
     - one transient per slew with D equal to Q, for Q at 0 and at 1, and the mean of the two
   * - D energy
     - D edges with CLK low, when the master follows D, and with CLK high, when it is closed, and the mean of the two phases, which stands for D edges spread over a 50% duty cycle

A width is never shorter than the ramp of its edges, and the search tries that floor first. The widths at 0.5 and 1.5 ns are the ramps. Almost all of the clock energy is on the falling edge, when CLKB charges from VPWR. On the rising edge the CLK driver charges the gates, which is no supply energy. The D energy of the two phases differs by about 5 times, so a tool that knows the phase cannot use the mean.

``tests/flop_timing.test`` compares the clock energy of one cycle at tt and 0.1225 ns with ``benches/dfxtp_clock_energy.spice``, in which two flip-flops share a 100 MHz CLK with D held at 0 on one and 1 on the other. The deck gave 17.07 and 17.09 fJ per cycle, and the tables 16.99 fJ, in the test's run on the 19-site cell. ``benches/dfxtp_pulse_sweep.spice`` steps the CLK high width in 2 ps at a 0.01 ns slew and passes from 174 ps, where the table gives 173 ps, and fails on push-out at 168 ps.

Verilog timing checks and OpenSTA
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The Verilog views carry timing checks from the tt Liberty file, each limit the constraint table interpolated linearly at a 0.1225 ns slew on every slew index. icdot_dfxtp_1 gets ``$setuphold`` for each D edge and ``$width`` for each CLK level, and the domino cells get ``$width`` for each CLK level and a ``$setup`` of each input's falling edge to CLK rising. That ``$setup`` has the Liberty's limit of 0, so its window is empty, and the models' own check of a fall while CLK is high makes Z unknown instead. When a check fails, the flip-flop's Q and QN are unknown until the next clean rising CLK edge, and the domino gate's Z is unknown until CLK falls. The installed Icarus Verilog runs no timing checks, so you need a simulator that does to see them. ``tests/timing_checks.test`` finds every limit equal to its tt Liberty value, and its Icarus testbenches toggle the notifier and see the outputs go unknown.

``tests/sta.test`` times a launch icdot_dfxtp_1, an icdot_dor4_1 and a capture icdot_dfxtp_1 with OpenSTA on the committed Liberty files. An input that falls 0.4 ns after CLK rises is reported as a violated non-sequential setup at tt and ss, a legal phase is met, and a CLK high or low phase that is too short is reported as a pulse width violation on all three cells. Two limits of OpenSTA 3.1 shape how you write the constraints.

* OpenSTA takes the domino clock edge of a non-sequential setup at time 0, whatever the clock's waveform, so you write the domino clock rising at 0 and give the launch clock a negative edge where the input must fall earlier.
* OpenSTA checks the pulse width of a clock only where the clock ends, and the CLK to Z arc of a domino gate carries it on, so you disable that arc (``set_disable_timing -from CLK -to Z``) for the domino pulse widths to be checked.

Time steps
~~~~~~~~~~

Every session integrates with gear, a truncation error tolerance (trtol) of 0.15 and a relative tolerance (reltol) of 1e-4, a tenth of ngspice's default. The steps are then short where a node moves and long where nothing does, up to 1 ns or half the input ramp. You should not read leakage or energy from trapezoidal integration at long steps, because it leaves quiet nodes ringing from one time point to the next. In a trial of the leakage deck it put 15 uA of alternating current on VPWR and the mean power 26% high.

The tolerance replaced a maximum step of half the shortest ramp, at least 10 ps, over the whole transient. A maximum step forced only around the edges, through the corners of an extra PWL source, was tried first and dropped. ngspice cuts the step and the integration order at every such corner, so on one flip-flop transient with a 2.5 ns CLK edge the paced run took 1,684 time points against the former 1,389, although it put Q's crossing nearer that of a 1 ps step. The tolerance took 308 points for that transient.

``tclsh scripts/fine_steps.tcl tt`` and ``tclsh scripts/fine_steps.tcl ss`` search the flip-flop's setup and hold tables again with a 1 ps maximum step and print them beside the characterised ones in ``build/study/fine_steps_CORNER.txt``. In the run on the 19-site cell, against the tables of its `make char` run, which the committed files hold, they differed by at most 1 ps at tt and 2 ps at ss, in 353 and 366 transients, which include the pulse width searches that the script runs but does not compare. On the 21-site cell they had differed by at most 2 ps and 3 ps.

Against the tables that the former 10 ps step gave, the setup and hold tables moved by at most 6 ps at tt and 9 ps at ss, the new hold criterion included. The largest moves sit where clock-to-Q grows slowly with the D edge, as setup of a falling D at slow CLK edges, so a fraction of a picosecond in Q's crossing moves the 10% push-out boundary by several picoseconds.

Cost
~~~~

``icdot::char`` prints each cell's transient count, its wall time and the CPU time of its ngspice sessions, and ``make ci`` prints the wall and CPU time of each stage. The table gives the CPU time of the ngspice sessions per cell and corner before and after the changes above, each from one ``icdot::char`` run on an 8-core machine that other runs shared, so the figures carry a few percent of noise. The former sessions ran two threads each, which their CPU time includes. Each session now runs one thread, set by a ``.spiceinit`` in its folder, because ngspice otherwise shares device evaluation between threads. In a trial on the loaded machine the second thread saved 5% of the wall time of a transient for 15% more CPU time.

.. list-table:: Characterisation cost per cell and corner
   :header-rows: 1

   * - Cell
     - Corner
     - Transients before
     - CPU before (s)
     - Transients now
     - CPU now (s)
   * - icdot_clkinv_2
     - tt
     - 50
     - 15.5
     - 50
     - 13.2
   * - icdot_clkinv_2
     - ss
     - 50
     - 26.5
     - 50
     - 12.8
   * - icdot_dor4_1
     - tt
     - 70
     - 71.0
     - 70
     - 54.2
   * - icdot_dor4_1
     - ss
     - 70
     - 83.9
     - 70
     - 53.4
   * - icdot_dfxtp_1
     - tt
     - 537
     - 443.3
     - 414
     - 195.8
   * - icdot_dfxtp_1
     - ss
     - 562
     - 469.9
     - 425
     - 196.0

The timing checks and pin energies of the sections above added transients. In the ``make char`` run that made the committed domino tables, on 8 cores, icdot_dor4_1 took 419 transients and 39.5 s of ngspice CPU at tt and 436 and 37.9 s at ss, and icdot_dao21_1 took 462 and 38.8 s at tt and 495 and 38.0 s at ss. The 21-site icdot_dfxtp_1 took 464 and 192.0 s at tt and 479 and 199.3 s at ss. In the ``make char`` run on the 19-site icdot_dfxtp_1, with four jobs on the shared 8-core machine, it took 466 transients and 218.8 s at tt and 483 and 227.2 s at ss. Most of the domino's count is its four 3 by 3 setup tables, whose transients are short. Of icdot_dao21_1's 462 and 495 transients, 208 and 226 are the three setup tables of B1, one for each of its side states.

The flip-flop's count fell because the setup and hold searches of a point share its clock-to-Q, and each search after the first of a table starts from a prediction. With a point to the left and a row above, the prediction is the left point plus the step between the same columns one row up, and the search starts there with 10 ps steps. With one neighbour it starts at that neighbour with steps of a tenth of the two ramps. Each transient also became cheaper, because the stored value is set on the slave node by ``.ic`` instead of a first clock cycle, and because quiet phases take long steps.

A fresh clone's ``.ci/run`` on two cores of this machine (``taskset -c 0,1``, so that ``nproc`` gives 2), with an empty HOME, ran ``make ci`` in 1206 s on the commit that added the timing checks and pin energies. The table gives its stages. The characterisation stage's CPU time includes the ngspice sessions, which the stages now wait for.

.. list-table:: ``make ci`` on two cores
   :header-rows: 1

   * - Stage
     - Wall time (s)
     - CPU time (s)
   * - build
     - 13.2
     - 13.4
   * - characterisation
     - 217.2
     - 430.0
   * - test
     - 584.7
     - 711.7
   * - signoff
     - 391.3
     - 587.0

The test stage used 585 s of its 600 s budget, running its files one at a time. ``make test`` now runs as many files at a time as ``make ci`` runs characterisation jobs, two on two cores, and prints each file's output as the file ends.

A fresh clone's ``.ci/run`` on all 8 cores of this machine, with an empty HOME, ran ``make ci`` in 728 s on the commit that renewed the views of the 19-site icdot_dfxtp_1, with other runs sharing the machine. Its stages used 15 s of CPU for the build, 683 s for the characterisation, 896 s for the tests and 667 s for ``signoff run``, 2,261 s in all. Two cores can do no better than half of that, about 19 minutes. A fresh clone of the next commit, which changed only this guide, ran ``.ci/run`` on two cores (``taskset -c 0,1``) in 1332 s of ``make ci``, with other runs sharing those cores: build 23 s, characterisation 385 s, test 465 s of its 600 s budget, and ``signoff run`` 459 s.

Sessions and errors
~~~~~~~~~~~~~~~~~~~

No time limit ends an ngspice session or a tool, so a slow machine gives the same result later. When ngspice ends by itself, the error names the command it was running and the exit status or signal, and it quotes ngspice's last line when that line reads as an error. A fatal error while the deck loads, after which ngspice stops to ask a question, is an error too. ``icdot::char`` checks that ngspice and stdbuf are on ``PATH`` before it starts.

The merge parses each per-cell file before it joins them. A file must hold one library group with balanced braces, its last member the cell group of the expected cell, with a number in every figure. The merged file is written only when every file passes, through a partial file that is renamed over the old one. ``make char`` stops when a cell's extracted netlist is missing, instead of keeping the old Liberty file.

Checks against second decks
~~~~~~~~~~~~~~~~~~~~~~~~~~~

``tests/check_deck.test`` compares one delay of each edge, the pin capacitance and the energy of icdot_clkinv_2 at tt with ``benches/clkinv_check.spice``, a separate deck. That deck toggles the input at 100 MHz and takes the energy from the mean power less the load's CV\ :sup:`2`, and it takes the capacitance from the time a 1 uA current needs to charge the input from 20% to 80% of VDD. Delays must agree within 2%, the energy within 5% and the capacitance within 15%, because the constant-current figure counts only the charge between 20% and 80% of the input, in which the output swings wholly. The same file checks the flip-flop's event energy, as above. ``tests/flop_char.test`` checks setup and hold against ``benches/dfxtp_sweep.spice`` and ``benches/dfxtp_hold_sweep.spice``, which step D in 1 or 2 ps with their own stimulus, as described under "How the flip-flop is measured".

Dynamic-node and storage benches
--------------------------------

``signoff run`` judges the specification rows of the dynamic nodes of icdot_dor4_1 and icdot_dao21_1, of the storage of icdot_dfxtp_1 and of the static supply current of every drawn cell on decks in ``benches/``, each a ``[[bench]]`` entry of ``signoff/icdot.toml``. Signoff supplies the models, the temperature and the extracted cells, runs each bench at every corner and at the temperatures that its rows add, and judges the figures against the limits of the specification. Each deck prints only the figures that its rows name. ``icdot::margin CELL -corner C`` runs a cell's own benches through ``signoff sim`` and prints what signoff prints, and ``make margin`` does so for every cell that has benches at tt and ss.

.. list-table:: Benches
   :header-rows: 1

   * - Bench
     - Stimulus
     - Figures
   * - dor4_keeper
     - After 2 ns of precharge with every input low, CLK rises and one input rises as CLK reaches VDD, A, B, C and D in turn. Edges are 0.1 ns ramps (20% to 80%), Z carries 10 fF and evaluation lasts 5 ns.
     - z_delay_ps, input 50% to Z 50% for the slowest input. dyn_final_v, the highest X as CLK starts to fall.
   * - dor4_leak
     - 2 ns of precharge, then 100 us of evaluation with every input low, at 125 C
     - droop_v, X 100 ps after the CLK edge less the lowest X after it. z_peak_v, the highest Z from the edge on.
   * - dor4_precharge
     - 1 ns of evaluation with every input high, then 2 ns of precharge with the inputs still high
     - idd_ua, the mean current into VPWR and VPB over the last 1 ns. dyn_high_pct, X at the end as a share of VDD.
   * - dao21_keeper
     - As dor4_keeper, with B1 alone in the first cycle and A1 with A2 in the second.
     - z_delay_ps for the slower path. dyn_final_v, the highest X as CLK starts to fall.
   * - dao21_share
     - Four cycles with B1 low. A2 is high through the first evaluation, which grounds the stack node, and falls in the second precharge, which takes the floating node below VGND. A1 then rises alone as CLK reaches VDD. A2 rises again in the third precharge and falls in the fourth, so the second, third and fourth evaluations see A1 alone, A2 alone and no input, each from the state that the cycle before leaves. A second instance with its X held by a source gives the output inverter's threshold in a DC sweep with CLK high and the inputs low.
     - margin_v, the lowest X of the three judged evaluations less the threshold. z_peak_v, the highest Z in them.
   * - dao21_leak, dao21_precharge
     - As dor4_leak and dor4_precharge, with A1, A2 and B1 in place of A to D
     - as dor4_leak and dor4_precharge
   * - dfxtp_hold
     - icdot_dfxtp_1 captures D = 0, and D inverts 0.5 ns later. CLK stays high for 100 us and low for 100 us, at 125 C. The same follows for D = 1.
     - droop_v, the largest deviation from its rail of each node that stores in the phase, from 1 ns after each clock edge to the end of the phase. M, S, Q and QN are judged while CLK is high, and S, Q and QN while CLK is low, when the master follows D.
   * - static
     - each cell with its own supplies, in every input and storage state, each held 1 us
     - clkinv_idd_ua, dor4_idd_ua, dao21_idd_ua and dfxtp_idd_ua, the largest current into VPWR and VPB at the end of a hold

The keeper row is defined at a 0.1 ns input ramp, because the verdict turns on the ramp. On the 11-site icdot_dor4_1, at ss and -40 C, the slowest input reached Z in 245.8 ps at 0.1 ns, and in 398.3 ps at 0.5 ns, above the 300 ps limit, in a run of a copy of the deck with the longer ramp.

The droop of icdot_dor4_1 is almost all clock feedthrough. The keeper holds X within a few microvolts of its DC level, and the figure is the height of X above VDD 100 ps after the CLK edge. The first 20 ns of the evaluation come from a run at 1 ps steps and the rest from a run at 1 ns steps, because at 1 ns steps throughout X reads 0.7 mV high 100 ps after the edge, with a false dip of up to 2.5 mV a nanosecond later.

The precharge starts from an evaluation with the inputs high, as it does in use, so FOOT starts low, and most of the current in the last 1 ns still charges FOOT through the pull-downs. The figure is therefore far above the leakage of the same state, and far below the tens of microamperes that flow without the footer.

The static bench enters each domino evaluation state from a precharge, with the inputs set while CLK is low, and sets each flip-flop state with a clock edge. It runs with gear integration and a maximum step of 20 ns. A state whose output is not at the level it should hold, or whose measure found nothing, leaves the cell without a figure, and so do the keeper and leakage benches when a measure finds nothing. Signoff then reports the row as not measured. The static currents are tens of picoamperes, so the bench lists its figures under ``as_printed``, and they agree with the Liberty leakage divided by VDD.

.. list-table:: Bench figures of the ``signoff run`` that added icdot_dao21_1, on the extracted cells
   :header-rows: 1

   * - Figure (limit)
     - tt
     - ss
   * - dor4_keeper.z_delay_ps at -40 C (max 300)
     - 165.2
     - 255.3
   * - dor4_keeper.z_delay_ps at 125 C (max 300)
     - 168.9
     - 245.2
   * - dor4_keeper.dyn_final_v at -40 C (max 0.15)
     - 1.5e-8
     - 1.2e-8
   * - dor4_keeper.dyn_final_v at 125 C (max 0.15)
     - 6.9e-8
     - 4.2e-8
   * - dor4_leak.droop_v at 125 C (max 0.1)
     - 0.0474
     - 0.0472
   * - dor4_leak.z_peak_v at 125 C (max 0.15)
     - 0.0038
     - 0.0047
   * - dor4_precharge.idd_ua (max 1)
     - 0.088
     - 0.330
   * - dor4_precharge.dyn_high_pct (min 95)
     - 99.98
     - 99.94
   * - dao21_keeper.z_delay_ps at -40 C (max 300)
     - 179.7
     - 274.4
   * - dao21_keeper.z_delay_ps at 125 C (max 300)
     - 188.7
     - 271.6
   * - dao21_keeper.dyn_final_v at -40 C (max 0.15)
     - 1.8e-8
     - 1.5e-8
   * - dao21_keeper.dyn_final_v at 125 C (max 0.15)
     - 8.6e-8
     - 5.3e-8
   * - dao21_share.margin_v at -40 C (min 0.1)
     - 0.951
     - 0.841
   * - dao21_share.margin_v at 125 C (min 0.1)
     - 0.838
     - 0.744
   * - dao21_share.z_peak_v at -40 C (max 0.15)
     - 0.0061
     - 0.0073
   * - dao21_share.z_peak_v at 125 C (max 0.15)
     - 0.0087
     - 0.0104
   * - dao21_leak.droop_v at 125 C (max 0.1)
     - 0.0718
     - 0.0747
   * - dao21_leak.z_peak_v at 125 C (max 0.15)
     - 0.0086
     - 0.0102
   * - dao21_precharge.idd_ua (max 1)
     - 0.102
     - 0.247
   * - dao21_precharge.dyn_high_pct (min 95)
     - 99.97
     - 99.93
   * - dfxtp_hold.droop_v at 125 C (max 0.15)
     - 0.00055
     - 0.00102
   * - static.clkinv_idd_ua (max 0.1)
     - 9.9e-6
     - 9.2e-6
   * - static.dor4_idd_ua (max 0.1)
     - 7.9e-5
     - 1.0e-4
   * - static.dao21_idd_ua (max 0.1)
     - 7.8e-5
     - 1.0e-4
   * - static.dfxtp_idd_ua (max 0.1)
     - 4.7e-5
     - 5.4e-5

The worst keeper delay of icdot_dor4_1 is 255.3 ps at ss and -40 C, and at 125 C it is 245.2 ps, also at ss. That of icdot_dao21_1 is 274.4 ps at ss and -40 C and 271.6 ps at 125 C, both through A1 with A2. The worst final dynamic node is at tt at both temperatures.

The share margin is smallest at ss and 125 C, where A1 alone takes X from 1.6 V to 1.556 V against a threshold of 0.812 V. The leakage droop of icdot_dao21_1, 75 mV at ss, is higher than icdot_dor4_1's 47 mV, because its footer is twice as wide and its stack node leaks into X through A1.

``tests/dao21_benches.test`` runs the share and keeper benches at tt. It checks from the run's log that the margin is the lowest X less the threshold and that A1 alone gives the lowest X, and compares the threshold with a slow transient ramp of X on the extracted cell, which gave 0.9214 V against the DC sweep's 0.9209 V at tt and 125 C. The test allows 10 mV. On the extracted cell, whose nets signoff names after the schematic's, it checks that A2 falling in the precharge takes the stack node below -0.1 V. In the test's run the node fell to -0.465 V at tt and 125 C. A threshold sweep that stops short of the threshold leaves the deck without figures and fails.

``make share_cliff`` runs ``scripts/dao21_share_cliff.tcl``, which adds a capacitor from the stack node to ground on the extracted cell and runs the deck of the share row with it, in steps of 1 fF and then by halving to 0.05 fF. ``reports/dao21_share_cliff.md`` records the smallest added capacitance at which the row fails, at tt and ss and at both temperatures. The margin falls by about 0.15 V for each added fF, with no cliff, and the row first fails with 5.28 fF added at 125 C and 5.84 fF at -40 C, at tt and ss alike. The stack node's own wiring capacitance in the extracted netlist is about 0.02 fF, and its diffusion, shared by A1 and A2 without a contact, adds a few tenths of a fF by an estimate from its area. The margin therefore has about 5 fF to spare on that node. ``tests/share_cliff.test`` checks that the report measured the extracted netlist as it is now.

``tests/benches.test`` runs the keeper, leakage and precharge benches through ``signoff sim`` at tt and checks that every figure is a number. It also checks that a misspelt figure, a missing deck and a run cut short each fail. It compares the droop with ``benches/dor4_leak_check.spice``, which takes the held level of X from a DC operating point instead of the 100 us transient, and gave 47.35 mV against the bench's 47.35 mV at tt and 125 C. It also compares the precharge current with ``benches/dor4_precharge_check.spice``, which evaluates for 3 ns, drops CLK with a 0.02 ns ramp and takes the charge drawn over the same 1 ns. In the test's run it gave 0.085 uA against the bench's 0.088 uA at tt, and the test allows 20%.

The flip-flop's storage holds within 0.6 mV at tt, on M in the high phase after capturing 0, and within 1.0 mV at ss, on S in the high phase after capturing 1. These are the figures of the 19-site cell in ``icdot::margin`` and in the spec check of ``signoff run``. The 21-site cell gave 0.8 mV and 1.4 mV. In the run on the 21-site cell, from 10 ns after each edge to the end of each phase, no node moved by more than 1 uV, because each latch is static in the phase in which it stores. That run was not repeated on the 19-site cell. The deck integrates with gear and a 1 ns maximum step between edges, and halving that step leaves the figure unchanged. Its judged windows are masks on the time vector, because ngspice substitutes ``$&`` values to six digits only, which is too few for times of hundreds of microseconds.

``tests/hold_bench.test`` runs the deck at tt and 125 C and checks the figure, and that a copy whose figure line is garbled and a deck that stops ngspice both fail. A copy that writes M four times in each CLK low phase checks that M is not judged while the master follows D. Its figure stays at 10.9 mV on the 19-site cell, where judging M would give nearly VDD. It does move by 10.4 mV from the bench's, because each write swings MB from rail to rail and kicks the storing node S through the closed master-to-slave gate. That case allows 5 mV, so it stays in ``tests/misses.txt`` as a listed miss.

With the master feedback gate forced open in a copy of the netlist, M droops 265 mV after capturing 0 and 261 mV after capturing 1 over a 100 us phase at tt and 125 C. A hand integration of dV/dt = I(V)/C, with the leakage of M against its level from a DC sweep (26 pA and 30 pA at the rail) and its capacitance (3.8 fF and 4.4 fF), gives 262 mV and 259 mV. The copy and the sweep are not kept in the repository.

Sizing icdot_dao21_1
~~~~~~~~~~~~~~~~~~~~

The keeper delay row set the sizes of icdot_dao21_1. It allows 300 ps from the inputs' 50% to Z's 50% at -40 C and 125 C, and ss is its worst corner. The sizing runs drove a parametric copy of the schematic netlist with the stimulus of the dao21_keeper row. After 2 ns of precharge CLK rises, and B1 alone in one cycle and A1 with A2 in the next rise as CLK reaches VDD, all with 0.1 ns (20% to 80%) ramps, with 10 fF on Z. The deck and the netlist copies are not kept in the repository. The table gives the slower path, A1 with A2.

.. list-table:: Keeper delay of A1 with A2 at ss in the sizing runs (ps)
   :header-rows: 1

   * - Sizes
     - -40 C
     - 125 C
   * - those of icdot_dor4_1, pull-downs and footer 0.65 um, keeper 0.42 um by 0.8 um
     - 279.7
     - 276.8
   * - A1 and A2 1.0 um
     - 257.3
     - 248.4
   * - A1, A2 and the footer 0.75 um
     - 261.3
     - 254.9
   * - keeper channel 0.7 um
     - 277.8
     - 275.9
   * - keeper channel 1.0 um
     - 284.0
     - 279.6
   * - output pfets 1.2 um each
     - 268.4
     - 271.1
   * - footer 1.3 um, the chosen sizes
     - 255.5
     - 247.7
   * - the chosen sizes, extracted from the drawn cell
     - 274.0
     - 271.2

The keeper hardly decides the delay. A longer channel is slower, because its gate loads Z, and a shorter one is barely faster. The series path is what counts. An nfet finger in the hd nfet band is at most 0.65 um wide, between the poly end that keeps its spacing to the flipped row below and the input contacts in the nitride band, and a pfet finger in the pfet row at most 1.0 um. A1 and A2 of 1.0 um would therefore take two fingers each, four gates where the 8-site strip has room for one more. The footer takes that gate as a second finger at the far end of the strip, which gives the largest gain of the runs, because the footer is in series with every path.

Extraction adds 19 to 24 ps, most of it the wiring of X and Z. With the wiring capacitors dropped, the extracted netlist gives 231.7 ps at ss and -40 C. The chosen sizes leave 26 ps, 8.7% of the limit, after extraction. B1 alone reaches Z in 223.8 ps at -40 C and 206.0 ps at 125 C on the extracted cell.

A charge-sharing run on the extracted cell kept A2 high through one evaluation, which grounds the stack's inner node. A2 then fell in the precharge and pulled the node to -0.47 V, and A1 rose alone in the next evaluation. X fell only to 1.553 V at ss and -40 C and to 1.556 V at 125 C, with Z below 1 mV, so the stack keeps its 0.65 um nfets, which add the least charge to share.

Faults
~~~~~~

Four planted faults show that the benches and the logic check catch what they are there for. Each is a patch under ``tests/faults/`` that changes the schematic, the layout script, the painted layout and the LEF together, so that the faulty copy passes DRC and LVS. The faults check of ``signoff run`` applies each to a copy, rebuilds only the cell it touches, and runs the one row or check the entry names.

.. list-table:: Faults and their failing figures in the faults check of ``signoff run``
   :header-rows: 1

   * - Fault
     - Row
     - tt
     - ss
   * - keeper_deleted, the keeper of icdot_dor4_1 removed
     - dor4_leak_droop at 125 C (max 0.1 V)
     - 1.109 V
     - 0.745 V
   * - footer_deleted, the footer of icdot_dor4_1 removed and the foot tied to VGND
     - dor4_precharge_current (max 1 uA)
     - 55.3 uA
     - 30.5 uA
   * - feedback_tg_swapped, CLK and CLKB exchanged on the master feedback gate of icdot_dfxtp_1
     - dfxtp_hold_droop at 125 C (max 0.15 V)
     - 0.276 V
     - 0.114 V, within the limit
   * - feedback_tg_swapped_logic, the same patch
     - logic
     - 5 of 23 steps differ
     - 5 of 23 steps differ
   * - dao21_a1_b1_swapped, A1 and B1 of icdot_dao21_1 exchanged
     - logic
     - 4 of 54 steps differ
     - 4 of 54 steps differ

The feedback fault's figures come from its patch against the 19-site cell. The fault leaves M floating while CLK is high, and at ss M drifts only 114 mV in the 100 us phase, so the hold row catches it at tt alone. While CLK is low the closed feedback gate also fights the input gate, and the feedback inverter wins, so a 0 is never captured after a 1. The logic check catches that at both corners, and the fault has an entry for each check.

The swap of A1 and B1 leaves the dynamic-node benches with nothing to see, since the faulty gate still has one single nfet and one stack. The logic check sees the function change. Its first differing step at both corners has B1 high alone at the rising CLK, where the faulty gate, which needs B1 with A2, keeps Z at 0.

The figures below come from ``make studies``, which runs ``scripts/clock_crossing.tcl`` and ``scripts/dfxtp_study.tcl`` at tt and ss, and ``scripts/dfxtp_write.tcl`` at ss and at ss with -40 C, on the schematic netlist that ``icdot::netlist icdot_dfxtp_1`` writes, and collects them in ``reports/dfxtp_schematic.md``. That report records the MD5 of the netlist it measured, and ``tests/study.test`` fails when the schematic has changed since.

How the flip-flop is measured
-----------------------------

``icdot::timing::bench`` writes the study's bench around the stimulus of ``benches/flop_timing.spice``, as it does for the characterisation. The bench runs in one ngspice session per corner with the kit's combined models, so the models load once and each transient costs under a second. Inputs are straight ramps. A slew is the 20% to 80% time, as in the hd Liberty files, so a ramp lasts the slew divided by 0.6. Delays run from 50% of CLK to 50% of Q. Q and QN each carry 5 fF.

.. list-table:: Corners
   :header-rows: 1

   * - Corner
     - Models
     - VDD (V)
     - Temperature (C)
   * - tt
     - tt
     - 1.80
     - 25
   * - ss
     - ss
     - 1.60
     - 100

Setup and hold follow "Understanding the edge-triggered D flip-flop from scratch", section 4.3. The D edge moves against the clock edge until Q fails. The stored value before the tested edge is set on the slave node S by ``.ic``, so each transient has one rising clock edge.

A point passes when Q reaches its value with at most 10% clock-to-Q push-out over a D edge half the low phase away, ends the high phase within 10% of its rail, and never returns past half swing. The push-out bound is the criterion of the hd tables, whose constraint groups state a 10% delay degradation. A hold point also needs Q and S to stay within 10% of VDD of their rail from the moment each first comes within 10% of it until CLK falls, and Q to hold its value after CLK has fallen.

In icdot_dfxtp_1 the push-out bound is the one that fails first. A run of the hold check 1 ps below every characterised hold point at tt and ss, with the characterisation's bench and session settings on the extracted netlist, failed each point on push-out alone. Q and S stayed within 10% of VDD of their rail, and Q held its value after CLK fell. The logs of that run are not kept in the repository.

A search without a seed, as in the study, starts at the clock edge with steps of a tenth of the two ramps, at least 50 ps. It doubles the step until it brackets the boundary and then bisects to 1 ps, in at most 16 transients. The later points of a characterised table start from a prediction from their neighbours, as the Liberty characterisation above describes. A reference point that fails, an ngspice error or a line that does not parse stops the run. A missing Q crossing inside a search is a failing point.

Two tests check the search against second decks, which step D with their own stimulus and measurements. ``tests/study.test`` checks the study's report, and ``tests/flop_char.test`` checks ``build/lib/tt/icdot_dfxtp_1.lib``, the tt Liberty file of the cell that ``make char`` writes.

.. list-table:: Checks against second decks at tt
   :header-rows: 1

   * - Test
     - Deck and D step
     - Netlist
     - Point
     - Bound
   * - ``tests/study.test``
     - ``benches/dfxtp_sweep.spice``, 2 ps
     - schematic
     - setup of a rising D and clock-to-Q of Q rising at 0.1 ns slews
     - setup within 2 ps, clock-to-Q within 1 ps, CLK at the crossing of CLK and CLKB on the rising edge within 50 mV of the crossing study at ratio 3.5
   * - ``tests/flop_char.test``
     - ``benches/dfxtp_sweep.spice``, 2 ps
     - extracted
     - setup of a rising D at a CLK and D slew of 0.01 ns
     - within 2 ps
   * - ``tests/flop_char.test``
     - ``benches/dfxtp_hold_sweep.spice``, 1 ps
     - extracted
     - hold of a rising D at CLK 0.01 ns and D 0.01 ns, of a rising D at CLK 1.5 ns and D 0.01 ns, and of a falling D at CLK 1.5 ns and D 1.5 ns
     - within 2 ps, with the deck's glitches on Q and S within 10% of VDD at the Liberty hold, and a failing point 5 ps earlier

The circuit
-----------

.. list-table:: Nets
   :header-rows: 1

   * - Net
     - Role
   * - CLKB
     - CLK through the clock inverter
   * - DB
     - D through the input inverter, so that D lands on gates only
   * - M
     - master node, written from DB by the input gate while CLK is low
   * - MB, MF
     - master forward and feedback inverter outputs, MF closed onto M while CLK is high
   * - S
     - slave node, written from MB while CLK is high
   * - SB, SF
     - slave forward and feedback inverter outputs, SF closed onto S while CLK is low

Q is driven from SB and QN from S, each by its own inverter, so that neither output is part of a storage loop.

The connections were checked against the checklist of "Understanding the edge-triggered D flip-flop from scratch", section 3.5, with one difference. The checklist puts the first transmission gate's nfet on CLK and its pfet on CLKB, which conducts while CLK is high, whereas its section 3.2 says the gate conducts while the clock is low. The plan's rising-edge flip-flop needs the gate to conduct while CLK is low, so icdot_dfxtp_1 puts the input gate's nfet on CLKB and its pfet on CLK, and the master-to-slave gate the other way round. The checklist's output chain runs from S through Q to Q_B. In icdot_dfxtp_1, Q and QN come from separate inverters, so QN does not wait for Q.

The three pitfalls of the same document's section 5.5 are met as follows. Each feedback gate conducts in the phase opposite to the gate it pairs with, so the feedback never fights the input gate while that gate is on. The clock inverter's pfet is wider than its nfet, by the ratio that the crossing study below gives. For the time step, the characterisation and study sessions integrate with gear at a relative tolerance (reltol) of 1e-4 and set no short maximum step, as "Time steps" above describes. Of the second decks, ``benches/dfxtp_sweep.spice`` keeps ngspice's default trapezoidal integration and tolerances, with a 2 ps maximum step from its 2 ps print step. ``benches/dfxtp_hold_sweep.spice`` integrates with gear at a reltol of 1e-5 and a 10 ps maximum step.

Clock inverter ratio
--------------------

CLK drives the clock inverter and half of the transmission gate terminals directly. The study sweeps the pfet-to-nfet width ratio of the clock inverter, with its nfet at 0.42 um, in the cell's own netlist, so the four transmission gates load CLK and CLKB as they do in the cell. D is held at 1, and CLK is a 0.1 ns ramp. The table gives CLK where CLK and CLKB cross, from ``reports/dfxtp_schematic.md``.

.. list-table:: Crossing voltage of CLK and CLKB (V)
   :header-rows: 1

   * - P/N ratio
     - tt, CLK rising
     - tt, CLK falling
     - ss, CLK rising
     - ss, CLK falling
   * - 2
     - 1.288
     - 0.366
     - 1.270
     - 0.238
   * - 3
     - 1.309
     - 0.410
     - 1.292
     - 0.280
   * - 3.5
     - 1.319
     - 0.425
     - 1.303
     - 0.295
   * - 4
     - 1.329
     - 0.437
     - 1.313
     - 0.307
   * - 5
     - 1.348
     - 0.456
     - 1.332
     - 0.326

The ratio of 3.5 puts the worse crossing nearest VDD/2 over both corners, 0.505 V from it at ss, so the clock pfet is 1.47 um wide. With the single-finger pfets described under "Sizes", the crossings on the rising edge at tt lie 16 to 23 mV higher than before for every ratio from 1.5 up, although the clock inverter did not change. From the second run of the sweep on, the operating point now starts the slave at S = 0 instead of 1, so the master-to-slave gate writes S during the rising edge. The other three columns moved by at most 1 mV, and the chosen ratio is the same. A wider pfet moves the falling-edge crossing towards VDD/2 and the rising-edge crossing away from it. Both crossings lie about 0.5 V from VDD/2 at every ratio, because CLKB lags CLK by the inverter's delay, which is a large part of a 0.1 ns ramp. Both gates of a pair are therefore partly on together at each edge, which is why the feedback strength and the hold at slow clock edges below matter.

Sizes
-----

.. list-table:: Devices of icdot_dfxtp_1
   :header-rows: 1

   * - Devices
     - nfet W (um)
     - pfet W (um)
     - L (um)
     - Reason
   * - clock inverter
     - 0.42
     - 1.47
     - 0.15
     - ratio 3.5 from the crossing study
   * - input inverter
     - 0.64
     - 1.0
     - 0.15
     - nfet: setup of a rising D 57 ps against 71 ps with 0.42 and 0.84 um at tt in the sizing runs. pfet: one finger of the pfet row's height, see "Single-finger pfets"
   * - master and slave forward inverters
     - 0.64
     - 1.0
     - 0.15
     - as the input inverter, and they drive the master-to-slave gate and Q's inverter
   * - transmission gates, all four
     - 0.42
     - 0.42
     - 0.15
     - 0.64 um gates gained 12 to 17 ps of clock-to-Q but moved hold of a falling D from -114 to -76 ps at tt in the sizing runs, so the smallest gates were kept
   * - master and slave feedback inverters
     - 0.42
     - 0.42
     - 0.15
     - see below
   * - Q and QN inverters
     - 0.65
     - 1.0
     - 0.15
     - drive 1, as the output stage of hd's dfxtp_1

The sizing runs compared candidates on a parametric copy of the netlist without diffusion areas, which is not kept in the repository, so their figures are lower than the schematic's below. Only the comparisons between candidates are quoted from them, and each is marked as such.

The plan asks for feedback inverters of minimum width with a long channel, weak enough that the input gate writes M at ss. While CLK is low the master feedback gate is off, so the input gate writes M uncontested. The write is contested only while CLKB lags CLK at an edge, when CLK and CLKB stand at the same level and the input gate and the feedback gate conduct together, both through their nfets or both through their pfets. ``benches/dfxtp_write.spice`` forces that state and moves D against the value M holds. ``reports/dfxtp_schematic.md`` gives the result for the chosen sizes.

.. list-table:: Share of the way M moves towards the written value in 2 ns
   :header-rows: 1

   * - M held
     - CLK and CLKB forced to
     - ss, 1.60 V, 100 C
     - ss, 1.60 V, -40 C
   * - 1
     - 1 (nfets conduct)
     - 1.00
     - 1.00
   * - 1
     - 0 (pfets conduct)
     - 0.22
     - 0.16
   * - 0
     - 1 (nfets conduct)
     - 0.23
     - 0.20
   * - 0
     - 0 (pfets conduct)
     - 1.00
     - 1.00

Where the conducting devices pass the written level well, an nfet passing 0 or a pfet passing 1, M is written fully. Where they do not, M stops at the pass device's threshold whatever the feedback does. The sizing runs repeated this test with feedback channels of 0.15, 0.35, 0.8 and 1.0 um. The full writes stayed full at every length, and the incomplete ones moved by at most 0.14 V between the shortest and the longest channel. The feedback length therefore does not decide the write, while every timing figure improved as it shortened. At ss, setup of a rising D was 231 ps with a 1.0 um feedback channel and 116 ps with 0.15 um in the sizing runs. The feedback inverters are therefore minimum devices with a 0.15 um channel, a change from the plan that the design review records.

Single-finger pfets
~~~~~~~~~~~~~~~~~~~

The sizing runs gave the input inverter and the master and slave forward inverters pfets of 1.26 um. A pfet in the hd row is at most 1.0 um tall, so each of them took two fingers, and the cell took 21 sites. Each is now a single finger of 1.0 um, which frees three poly columns, and the cell takes 19 sites. The clock inverter's pfet keeps its two fingers and the ratio of 3.5 from the crossing study.

The table compares ``make studies`` on the schematic with the 1.26 um pfets, netlist MD5 FA6CA2B812A136C8C93A2E7E1790D225, and with the 1.0 um pfets, netlist MD5 2581E6756575D5525C58DC155B50964B. The first is ``reports/dfxtp_schematic.md`` as it was committed before the change, and the second is the report now.

.. list-table:: Schematic study with 1.26 um and 1.0 um pfets (ps)
   :header-rows: 1

   * - Figure
     - tt, 1.26 um
     - tt, 1.0 um
     - ss, 1.26 um
     - ss, 1.0 um
   * - Clock-to-Q, Q rising
     - 270
     - 270
     - 428
     - 429
   * - Clock-to-Q, Q falling
     - 182
     - 189
     - 275
     - 285
   * - Setup, D rising
     - 86
     - 91
     - 141
     - 148
   * - Setup, D falling
     - 203
     - 207
     - 302
     - 307
   * - Hold, D rising
     - -39
     - -37
     - -50
     - -47
   * - Hold, D falling
     - -141
     - -138
     - -207
     - -208
   * - Hold at a 1.5 ns CLK slew, D rising
     - -79
     - -75
     - 22
     - 27
   * - Hold at a 1.5 ns CLK slew, D falling
     - -333
     - -327
     - -548
     - -533

No figure moves by more than 10 ps. The writes of M during clock overlap are unchanged, 0.22 at ss and 0.16 at ss and -40 C with the pfets conducting, and 0.23 and 0.20 with the nfets conducting. Runs of ``scripts/dfxtp_study.tcl`` on copies of the schematic netlist with one of the three pfets at 1.0 um show where the changes come from. These runs are not kept in the repository. At tt, the input inverter's pfet alone moves setup of a falling D from 203 to 216 ps, because DB rises through a weaker pfet. The M inverter's moves clock-to-Q of Q rising from 270 to 278 ps and setup of a rising D from 86 to 93 ps, because MB rises more slowly, and its smaller gate on M brings setup of a falling D down to 196 ps. The S inverter's moves clock-to-Q of Q falling from 182 to 189 ps, because SB rises more slowly, and that of Q rising from 270 to 262 ps, because S drives a smaller gate. The three changes partly cancel, so the cell loses at most 7 ps at tt and 10 ps at ss against two sites of width.

The kit's ss model of pfet_01v8_hvt has no valid bin at W 0.42 um and L 0.5 um, where ngspice stops with a negative Dsub and Pclm. Every other width and length the study tried simulates at tt, ss, ff, sf and fs.

Timing against hd
-----------------

The hd figures are the kit's Liberty values for sky130_fd_sc_hd__dfxtp_1 and sky130_fd_sc_hd__dfxbp_1 at 0.1 ns and 5 fF. Their constraint tables have only three slew points (0.01, 0.5 and 1.5 ns at tt, 0.01, 2.5 and 5 ns at ss), so their setup and hold at 0.1 ns are linear interpolations and less certain than their delays.

.. list-table:: tt, 1.80 V, 25 C (ps)
   :header-rows: 1

   * - Figure
     - icdot_dfxtp_1 schematic
     - hd dfxtp_1
     - hd dfxbp_1
   * - Clock-to-Q, Q rising
     - 270
     - 335
     - 350
   * - Clock-to-Q, Q falling
     - 189
     - 321
     - 339
   * - Setup, D rising
     - 91
     - 59
     - 61
   * - Setup, D falling
     - 207
     - 122
     - 122
   * - Hold, D rising
     - -37
     - -35
     - -36
   * - Hold, D falling
     - -138
     - -64
     - -60

.. list-table:: ss, 1.60 V, 100 C (ps)
   :header-rows: 1

   * - Figure
     - icdot_dfxtp_1 schematic
     - hd dfxtp_1
     - hd dfxbp_1
   * - Clock-to-Q, Q rising
     - 429
     - 663
     - 692
   * - Clock-to-Q, Q falling
     - 285
     - 605
     - 638
   * - Setup, D rising
     - 148
     - 131
     - 133
   * - Setup, D falling
     - 307
     - 273
     - 273
   * - Hold, D rising
     - -47
     - -74
     - -74
   * - Hold, D falling
     - -208
     - -109
     - -106

The schematic has no wiring, so its delays grow after extraction, as the next section shows. On the schematic, setup plus clock-to-Q, the time a path loses to the flip-flop, is 361 ps for a rising D and 396 ps for a falling D at tt, against 394 and 443 ps for hd's dfxtp_1.

After extraction
----------------

The Liberty figures of the drawn cell, interpolated at 0.1 ns and 5 fF from ``lib/icdot__tt_025C_1v80.lib`` and ``lib/icdot__ss_100C_1v60.lib``, stand beside those of hd's dfxtp_1 interpolated the same way. They come from the ``make char`` run on the 19-site cell. Setup and hold come from 3 by 3 tables in both libraries, so their values at 0.1 ns are less certain than the delays.

.. list-table:: icdot_dfxtp_1 Liberty against hd's dfxtp_1 (ps)
   :header-rows: 1

   * - Figure
     - icdot tt
     - hd tt
     - icdot ss
     - hd ss
   * - Clock-to-Q, Q rising
     - 315
     - 335
     - 511
     - 663
   * - Clock-to-Q, Q falling
     - 208
     - 321
     - 320
     - 605
   * - Setup, D rising
     - 99
     - 59
     - 161
     - 131
   * - Setup, D falling
     - 225
     - 122
     - 352
     - 273
   * - Hold, D rising
     - -19
     - -35
     - -28
     - -74
   * - Hold, D falling
     - -129
     - -64
     - -218
     - -109

The study below measures the same quantities at exactly 0.1 ns.

``make studies`` repeats the timing study on the netlist that ``signoff extract`` writes from the drawn cell, and ``reports/dfxtp_schematic.md`` records it beside the schematic's.

.. list-table:: Schematic and extracted icdot_dfxtp_1 (ps)
   :header-rows: 1

   * - Figure
     - tt schematic
     - tt extracted
     - ss schematic
     - ss extracted
   * - Clock-to-Q, Q rising
     - 270
     - 308
     - 429
     - 501
   * - Clock-to-Q, Q falling
     - 189
     - 207
     - 285
     - 317
   * - Setup, D rising
     - 91
     - 99
     - 148
     - 163
   * - Setup, D falling
     - 207
     - 220
     - 307
     - 330
   * - Hold, D rising
     - -37
     - -25
     - -47
     - -33
   * - Hold, D falling
     - -138
     - -138
     - -208
     - -216

Wiring adds 38 ps to clock-to-Q of Q rising and 18 ps to Q falling at tt, 14% and 10%. The extracted cell still reaches Q sooner than hd's dfxtp_1 (335 and 321 ps). On the extracted netlist, setup plus clock-to-Q is 407 ps for a rising D and 427 ps for a falling D at tt, against 394 and 443 ps for hd's dfxtp_1. Signoff's pex check puts 12.93 fF of wiring capacitance on the 19-site cell, against 13.97 fF on the 21-site cell. Through a falling CLK edge with D opposite to Q, the extracted Q stays within 13 mV of its rail at all seven slews at tt and ss.

Slow clock edges
----------------

Because CLK drives the transmission gates without a second buffer, a slow CLK edge leaves both latches of a pair partly open at once. On the schematic, at a 1.5 ns CLK slew and a 0.1 ns D slew, hold of a rising D is -75 ps at tt and +27 ps at ss, against -37 ps and -47 ps at 0.1 ns. Hold of a falling D stays negative, at -327 ps and -533 ps. So hold grows with CLK slew for a rising D and turns positive at ss within hd's slew index. The Liberty tables in ``reports/setup_hold.md`` give hold over CLK slews up to 1.5 ns. Hold of a rising D with a 0.01 ns D slew rises from -23 ps at a 0.01 ns CLK slew to +154 ps at 1.5 ns at ss, large but bounded, so CLK keeps the library's max_transition of 1.5 ns and a timing tool reads the growth from the tables.

The second review of the plan pointed out that a slow falling CLK edge could pass a D that changed while CLK was high through both latches. ``scripts/dfxtp_study.tcl`` tests it. Q holds 1, or 0, D has moved to the other value during the high phase, and CLK falls at each of hd's seven slew index points from 0.01 to 1.5 ns. At tt and ss, Q stayed within 2 mV of its rail from the start of the falling edge to 1 ns after its end at every slew on the schematic, and within 13 mV on the extracted netlist.
