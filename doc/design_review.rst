Design review
=============

This page is the project's copy of the design review of the plan, with the
cases of the second review of the plan. Each row names the failing case, the
fix that the plan takes and the test or run that covers it. A row stays open
until the test or run named in its Covered by column exists. It is partly
closed when that test or run covers only part of the fix, and closed when it
covers all of it. The numbers R1 to R15 are those of the design review, so
you can look up the full failing case and the figures behind it there.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 27 8 25 25 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - Clock tree synthesis buffers only flop clock pins, so the domino CLK
       pins share one unbuffered net and capture samples the precharged 0.
     - high
     - An explicit domino clock spine per row, with launch and capture CLK_B
       taken from the same buffer and kept dont_touch. Clock propagation
       stops at domino Z. OpenSTA reports domino CLK slew and skew.
     - The routed array, its CTS log and ``report_net`` on CLK, with slew
       and skew at tt and ss.
     - open
   * - R2
     - Synthesis may map decoder or mux logic onto a domino cell, and the
       resizer may swap icdot_clkinv_2 for hd inverters.
     - high
     - Every icdot cell in DONT_USE_CELLS. Library cells instantiated
       explicitly and kept dont_touch.
     - A test counting icdot instances in ``1_synth.v`` and ``6_final.v``
       against the generator's list.
     - open
   * - R3
     - Views written into the committed folders make the rebuilt check
       compare a file with itself, and the merge order changes the file.
     - high
     - All builds write under ``build/``. Liberty is merged in the
       configuration's cell order. ``[[rebuilt]]`` pairs ``lib/``, ``lef/``
       and ``verilog/`` with ``build/``. ``make views`` copies, and CI never
       runs it.
     - The ``[[rebuilt]]`` entries for ``lef/``, ``lib/`` and ``verilog/`` in
       every ``signoff run``, the merge-order test of ``tests/char.test``,
       and ``.ci/run``, which fails when ``make ci`` changes a committed view.
     - closed
   * - R4
     - A pin covers a met1 vertical track at one placement in 17, so a pin
       access count on one placed instance depends on where it was placed.
     - medium
     - Access points on the site-aligned grid that moves with the cell. The
       count on the literal met1 grid over all 17 offsets is reported beside
       it, with hd cells for comparison.
     - A pin access report on icdot_dor4_1 at 17 consecutive placements
       giving the same figure, and the known misses of hd or4_1 and a21o_1.
     - open
   * - R5
     - With the keeper deleted, dor4_leak still passes at tt and ss, because
       leakage is small there and clock feedthrough lifts X first.
     - high
     - Leakage and flop hold benches run at 125 C for 100 us. Droop is
       measured from X 100 ps after the CLK edge.
     - The faults check of ``signoff run`` with the fault keeper_deleted:
       dor4_leak prints a droop of 1.134 V at tt and 0.767 V at ss, at
       125 C. With the fault feedback_tg_swapped, dfxtp_hold prints
       0.257 V at tt and 0.106 V at ss, so that row catches it at tt, and
       the logic check, through the entry feedback_tg_swapped_logic, at tt
       and ss.
     - closed
   * - R6
     - With the footer deleted, the foot floats at 1.13 V and
       dor4_precharge passes.
     - medium
     - The fault removes the footer and ties the foot to VGND.
     - The faults check of ``signoff run`` with the fault footer_deleted:
       dor4_precharge prints 55.3 uA at tt and 30.5 uA at ss, against a
       1 uA limit.
     - closed
   * - R7
     - The setup search finds no bracket for slow D edges, and the hold
       criterion finds the setup boundary again.
     - high
     - A window set from the D and CLK ramps, a neighbour-seeded sweep that
       widens by doubling, bisection to 1 ps and at most 16 transients. Hold
       is searched from the late side with its own criterion.
     - ``tests/timing.test`` finds stub boundaries at +1,969 ps and
       -1,606 ps in at most 16 verdicts from the slowest ramps, and fails in
       a 500 ps window. ``tests/study.test`` and ``tests/flop_char.test``
       check the search against separate 2 ps sweep decks at 0.1 ns and
       0.01 ns slews. Each search starts at the clock edge with a step of a
       tenth of the ramps instead of from its neighbour, and the sweep at
       CLK 0.01 ns and D 1.5 ns is not run.
     - partly closed
   * - R8
     - ngspice reports a failed measurement when Q does not switch, which
       stops every constraint search at its first failing point.
     - high
     - A missing Q crossing is a failing point inside a search only. Failures
       at a reference point, unparsed lines and ngspice errors stay fatal.
     - Three cases of ``tests/timing.test``. A point 100 ps late is a
       failing point (``point-late-continues``), a line ``tcq = abc`` stops
       (``value-garbled``), and a reference point with no crossing stops
       (``reference-stuck``).
     - closed
   * - R9
     - The keeper fight is worse cold and at ss 1.28 V than at ss 100 C, and
       the skew corners were named backwards.
     - medium
     - Keeper and charge-sharing rows also run at -40 C and 125 C. ss_low
       gets its own limits. Skew corners are named by measured device
       currents.
     - ``signoff run`` of dor4_keeper, dao21_keeper and dao21_share at
       both temperatures. The worst keeper delay of the 8-site
       icdot_dor4_1 is 255.3 ps at ss and -40 C and 245.2 ps at ss and
       125 C. That of icdot_dao21_1, through A1 with A2, is 274.4 ps at
       ss and -40 C and 271.6 ps at ss and 125 C. The smallest share
       margin is 0.744 V at ss and 125 C. The ss_low limits and the corner
       current bench come with ``make corners``.
     - partly closed
   * - R10
     - Magic in batch mode exits 0 after a Tcl error and loads a missing
       .mag as an empty cell, so a broken build looks successful.
     - medium
     - icdot::build checks its outputs, not Magic's exit status.
     - ``tests/commands.test``, with six broken inputs that each fail with a
       one-line message.
     - closed
   * - R11
     - The fast-corner hold race between precharge pulling Z low and the
       capture flop runs at no CI corner.
     - medium
     - The chain bench prints the capture hold margin at every corner it
       runs. ``make corners`` adds ff.
     - The chain bench figure at tt and ss in CI and at ff in
       ``make corners``.
     - open
   * - R12
     - Characterisation needs 2 to 4 times the planned transients, and each
       ngspice session spends 6.3 s loading models.
     - medium
     - At most 16 transients per search, real counts in the budget table,
       sessions split by arc group and ``make -j`` longest first.
     - ``make ci`` prints each cell's transient count and time per corner
       (icdot_dfxtp_1 about 540 transients and 6 minutes, icdot_dor4_1 70
       and under a minute). It ran on 8 cores here, and the total on a
       2-core machine is not measured.
     - partly closed
   * - R13
     - The stages of CI do not fit in 60 minutes on 2 cores.
     - high
     - A per-stage budget printed on every run, a 1 ns maximum step between
       edges, the ring frequency over about 10 periods, and fault builds that
       rebuild only their own cell.
     - ``make ci`` on a 2-core machine with stage times.
     - open
   * - R14
     - Routing icdot_shuttle in CI at the array's highest clean utilisation
       fails, because the shuttle is a different block and cell edits move
       that edge.
     - high
     - The utilisation sweep is a study with three seeds. CI routes the
       shuttle at a stated lower utilisation.
     - Routes at ``U*`` and ``U* + 2%`` with a second seed showing
       violations, and at the CI figure with three seeds, all clean.
     - open
   * - R15
     - Steps of the build order took 5 to 15 hours against three-hour units.
     - medium
     - The build order split into 15 steps of about three hours, one cell per
       step, with benches apart from layouts.
     - The build order of the plan. The issues so far follow it, one step
       each.
     - closed

For R10, ``tests/commands.test`` builds from a missing .mag, from a paint
script that raises a Tcl error, from a .mag that Magic cannot read, from a
stale .mag, from a missing schematic and from a schematic with a device whose
symbol is missing. icdot::build compares the painted layout with the
committed one and checks the device count of the netlist, the GDS, and the
LEF macro, row height and pins. It writes Magic's completion marker only when
every step ran.

For R3, every build writes under ``build/``, and ``make views`` copies
``build/lef``, ``build/lib`` and ``build/verilog`` over the committed folders.
``tests/char.test`` merges cells characterised in both orders and gets the
same file, in the configuration's order.

The design review also notes, without a number, that a slow CLK edge opens
both latches of icdot_dfxtp_1 at once, so hold grows with CLK slew. The
schematic study of ``reports/dfxtp_schematic.md`` shows it: hold of a rising
D is -49 ps at ss with a 0.1 ns CLK slew and +24 ps with a 1.5 ns CLK slew.
The characterised hold over the whole CLK slew index and CLK's
max_transition in Liberty are still to come, and case S1 below extends the
same concern to the falling edge.

Second review
-------------

The second review of the plan adds the four cases below. S1 held for the
plan, whose setup and hold searches use only the rising CLK edge.
icdot_dfxtp_1 now has the falling-edge test, and Q held at every slew at tt
and ss on the schematic and on the extracted netlist, so the case stays
open only for the kit corners beyond tt and ss. S3 concerns icdot_dfsrq_1
and the characterisation, which are not built yet. Nothing was simulated
for it, so its answer rests on the text of the plan, whose characterisation
has no minimum pulse width. The open parts stay under the pending rows
``release1:cell:icdot_dfxtp_1``, ``release1:cell:icdot_dfsrq_1`` and
``release1:command:char``.

.. list-table::
   :header-rows: 1
   :widths: 27 10 25 28 10

   * - Case
     - Held for the plan
     - Fix
     - Covered by
     - Status
   * - S1. A slow falling CLK edge in icdot_dfxtp_1 opens the input gate
       before the master-to-slave gate closes, so D opposite Q can change Q.
     - yes
     - Falling CLK tested at every indexed slew and corner with D opposite
       Q, for both values. CLK max_transition set from the worse edge, or
       both internal clock phases buffered.
     - ``scripts/dfxtp_study.tcl`` in ``make studies``: Q stays within 2 mV
       of its rail on the schematic and within 13 mV on the extracted
       netlist, at all seven hd slews at tt and ss. The Liberty hold tables
       stay bounded up to a 1.5 ns CLK slew, so CLK keeps the library's
       max_transition of 1.5 ns. The other kit corners come with
       ``make corners``.
     - partly closed
   * - S2. A domino input that falls 0.4 ns into evaluation leaves Z at 1
       until precharge, and Liberty gives OpenSTA no endpoint for that edge.
     - yes
     - Setup of each domino input's falling edge to CLK rising, as a
       non-sequential setup constraint in Liberty checked by OpenSTA at tt
       and ss.
     - ``tests/late_fall.test`` shows the mechanism on the real cell.
       Liberty holds non_seq_setup_rising on each input of icdot_dor4_1 at
       tt and ss, ``tests/domino_timing.test`` checks one point against a
       2 ps sweep deck, and ``tests/sta.test`` has OpenSTA report the input
       that falls 0.4 ns after CLK as violated at tt and ss, and a legal
       phase as met. OpenSTA places the domino clock edge of that check at
       time 0 whatever the clock's waveform, so a design's SDC must write
       the domino clock rising at 0.
     - closed
   * - S3. No minimum pulse width is characterised, so a short S or R can be
       lost in icdot_dfsrq_1, and CLK high and low widths are missing too.
     - yes, not simulated
     - Minimum pulse widths for S and R at both CLK levels and for CLK high
       and low on flops and domino cells, written to Liberty and checked by
       OpenSTA.
     - CLK high and low widths of icdot_dfxtp_1 and icdot_dor4_1 in
       Liberty at tt and ss, checked by 2 ps sweep decks in
       ``tests/flop_timing.test`` and ``tests/domino_timing.test``, and in
       OpenSTA by ``tests/sta.test``. Signoff re-simulates the flip-flop's
       widths and notes the domino's as not simulated. The S and R widths
       come with icdot_dfsrq_1.
     - partly closed
   * - S4. The combinational domino model returns Z to 0 when an input falls
       during evaluation, where the circuit keeps Z at 1.
     - yes
     - The domino models hold Z at 1 from the moment the function is true
       with CLK high until CLK falls. An input that falls while CLK is high
       is warned with the instance and input, and makes Z unknown until CLK
       falls unless the function is still true.
     - ``tests/verilog/dor4_model_tb.v`` through ``tests/verilog.test``,
       ``tests/late_fall.test`` and the fault dor4_combinational_model.
     - closed

``tests/late_fall.test`` runs the extracted icdot_dor4_1 at tt in ngspice.
The table gives its two cases.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Input A
     - Z
   * - High when CLK rises, falling 0.4 ns later
     - 1.8 V until precharge
   * - Falling 0.5 ns before CLK rises
     - low

The fault dor4_combinational_model patches the combinational model back into
icdot_dor4_1. Before the configuration declared ``precharge = "!CLK"`` for
the cell, the logic check of ``signoff run`` drove inputs that fall during
evaluation and caught the fault, with 9 of 225 steps differing at tt and at
ss. With the declaration, which the Liberty checks need, the logic check
drives legal sequences only, in which both models agree. The fault entry
therefore names the project's model test, ``tests/verilog/run_model.sh``
with ``dor4_model_tb``, which fails on the patched model with Z at 0 where
the model gives an unknown Z.

The fault dao21_a1_b1_swapped exchanges A1 and B1 of icdot_dao21_1 in the
schematic and the layout together, as the plan's fault table asks. The
logic check of ``signoff run`` catches it, with 4 of 54 steps differing at
tt and at ss. The first has B1 alone high as CLK rises, where the faulty
gate keeps Z at 0.

Review of the first landing
---------------------------

A review ran the first landing as its users would and numbered its
findings L1 to L16. The rows below are those that the characterisation
repairs, the benches, the timing checks, the denser layouts and the
comparison with hd close.

.. list-table::
   :header-rows: 1
   :widths: 5 27 8 25 25 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - L1
     - Every Liberty cell said ``dont_use``, so synthesis mapped no
       register onto icdot_dfxtp_1.
     - high
     - ``dont_use`` on the domino cells only. The flip-flop and the clock
       inverter are ordinary library cells.
     - ``tests/synth.test`` maps a counter with Yosys onto the committed tt
       Liberty file, with icdot_dfxtp_1 as the only flip-flop, checks that
       only the domino cells say ``dont_use``, and checks that a copy whose
       flip-flop says ``dont_use`` maps no register.
     - closed
   * - L2
     - The Q and QN energy tables each held the whole clock event, so a power
       tool counted it twice.
     - high
     - The event's internal energy is split evenly between the outputs that
       switch in it, after the load energy of each rising output.
     - ``tests/check_deck.test`` adds the two outputs' energies at one point
       and the rising load's CV\ :sup:`2`, and compares the sum with the
       supply energy of the same event in ``benches/dfxtp_energy.spice``
       within 10%, for both senses of Q.
     - closed
   * - L3
     - Flip-flop leakage was read 5 ns after the last edge, before a cell
       settles.
     - medium
     - Each state is held to 2 us, and two late windows must agree within
       1% or the run stops.
     - ``tests/leakage.test`` compares one state with the separate 2 us deck
       ``benches/dfxtp_leakage.spice`` within 20%, and checks the stop on
       stub figures.
     - closed
   * - L4
     - Wall-clock limits killed the ngspice sessions on a busy 2-core
       machine, and the message hid the cause.
     - high
     - No limit in seconds ends a session or a tool. When ngspice ends by
       itself, the error names the command, the exit status or signal and
       ngspice's last error line.
     - ``tests/errors.test`` with a stand-in ngspice that exits with status
       3, and one that is killed, in the middle of a transient.
     - closed
   * - L5
     - Characterisation cost too much for a 2-core CI.
     - high
     - Time steps from a tighter tolerance instead of a 10 ps maximum step,
       a state set by ``.ic`` in place of a first clock cycle, searches
       seeded from their neighbours, a clock-to-Q shared by setup and hold,
       one ngspice thread, and CPU time printed per stage and per cell.
     - The counts and CPU times before and after in
       doc/characterisation.rst, and the 2-core ``make ci`` run. The
       flip-flop's ngspice CPU time fell from 443 to 196 s at tt and from
       470 to 196 s at ss. Its setup and hold figures moved by up to 6 ps
       at tt and 9 ps at ss, against the 2 ps asked for, and
       ``scripts/fine_steps.tcl`` shows the moves to be the former step's
       error, since the new tables lie within 2 ps (tt) and 3 ps (ss) of
       a search with a 1 ps maximum step.
     - closed
   * - L6
     - The flip-flop timing bench named icdot_dfxtp_1 and its pins, and a
       flop recipe had one load index for all outputs.
     - medium
     - ``icdot::timing::bench`` writes the bench from the recipe's clock,
       data, outputs, storage node and tied pins around the stimulus of
       ``benches/flop_timing.spice``. Each output has its own load index.
     - ``tests/timing.test`` writes the bench for icdot_dfxtp_1 and for a
       set-reset recipe with tied pins, and refuses a port that the recipe
       does not name. A second flip-flop characterised on it is still to
       come with icdot_dfsrq_1.
     - partly closed
   * - L7
     - Stale and inconsistent text in the pending list, the README and the
       characterisation guide, a solver option written twice, an
       unexplained 25% tolerance, and a layout script without its
       generator.
     - low
     - Each mended. The integration settings live in the session's deck
       alone. The capacitance check allows 15% and says why. The flip-flop
       layout script says that its coordinates are now kept in it.
     - The changed files.
     - closed
   * - L8
     - Nothing bounded static current, so two miswired flip-flops that draw
       98 to 170 uA in some states passed every check.
     - high
     - The static bench holds every drawn cell in every input and storage
       state for 1 us and prints the largest supply current of each.
     - ``benches/static.spice`` on a copy of the extracted icdot_dfxtp_1
       with the gates of the input inverter's pfet and the master feedback
       inverter's pfet exchanged prints 160.4 uA at tt and 97.0 uA at ss,
       against a 0.1 uA limit, where the drawn cell draws 54 and 56 pA. The
       copy is not kept in the repository.
     - closed
   * - L9
     - No internal power on the clock pin of the flip-flop or the domino
       cell, so a clock that toggles a holding flip-flop cost nothing.
     - medium
     - CLK internal_power on both cells, and D internal power on the
       flip-flop, per slew, for edges that switch no output.
     - ``tests/flop_timing.test`` compares one clock cycle at tt and
       0.1225 ns with ``benches/dfxtp_clock_energy.spice``: 17.38 fJ from
       the tables, 17.48 and 17.50 fJ from the deck.
       ``tests/domino_timing.test`` does the same per edge for
       icdot_dor4_1, about 2 fJ each.
     - closed
   * - L10
     - The keeper delay rows stated no input ramp, and the verdict turns
       on it.
     - medium
     - The locked rows state a 0.1 ns ramp (20% to 80%), and the bench
       uses it.
     - A copy of ``benches/dor4_keeper.spice`` at a 0.5 ns ramp gives
       398.3 ps at ss and -40 C, against 245.8 ps at 0.1 ns and a 300 ps
       limit.
     - closed
   * - L11
     - The storage row judged M while CLK is low, when the master follows
       the new D.
     - medium
     - The locked row names the nodes that store in each phase, and the
       bench judges M only while CLK is high.
     - ``tests/hold_bench.test`` runs a copy that writes M four times in
       each CLK low phase. Its figure stays at 9.4 mV at tt, far from the
       swing of M. It moves by 8.6 mV from the bench's, because each write
       kicks S through the closed master-to-slave gate, so the case that
       allows 5 mV is a listed miss.
     - partly closed
   * - L13
     - Bad input passed or lost its cause: a missing extracted netlist, a
       garbled per-cell Liberty file, a wrong kit at the merge, PDK_ROOT
       unset, ngspice missing and a build folder that cannot be written.
     - medium
     - Static pattern rules in the Makefile, a merge that parses what it
       joins and checks the kit, and a one-line error that names the
       command in each case.
     - ``tests/errors.test``, one case each, with a non-zero exit and
       nothing half-written.
     - closed
   * - L12
     - A charge-sharing bench that starts the dao21 stack node at 0 V
       understates sharing, because A2 falling in precharge pulls the
       floating node below VGND.
     - low
     - The share bench starts the node where the cycle before leaves it:
       A2 grounds it in one evaluation and falls in the next precharge
       before A1 rises alone.
     - ``tests/dao21_benches.test`` on the extracted cell: the node falls
       to -0.465 V at tt and 125 C before A1 rises.
       The share margin is 0.744 V at ss and 125 C.
     - closed
   * - L14
     - icdot_dfxtp_1's CLK pin is 7.57 fF against 1.79 fF for hd's
       dfxtp_1, because CLK drives four transmission gates and the clock
       inverter.
     - medium
     - None in this cell, whose topology is the reference's. A
       buffered-clock variant is a later cell.
     - The CLK capacitance of every cell stands beside hd's in the
       datasheet's generated tables.
     - closed
   * - L15
     - icdot_dor4_1 took 11 sites against or4_1's 6 for the same ten
       devices, and icdot_dfxtp_1 21 against dfxbp_1's 19.
     - medium
     - Locked area goals: icdot_dor4_1 and icdot_dao21_1 at most 8 sites,
       icdot_dfxtp_1 19, and icdot_dfsrq_1 no more than dfbbp_1.
     - The goals check of ``signoff run``. icdot_dor4_1 and icdot_dao21_1
       meet theirs at 8 sites, 10.010 um2, and icdot_dfxtp_1 at 19 sites,
       23.773 um2, with its D, M and S inverter pfets as single fingers
       of 1.0 um. icdot_dfsrq_1 is not drawn, and its goal stays on the
       pending list.
     - closed for the drawn cells
   * - L16
     - Hold was optimistic at slow CLK edges on another transmission-gate
       flip-flop, because the criterion let a glitch up to half swing pass.
     - medium
     - A hold point also bounds the glitch on Q and on the slave node S at
       10% of VDD once each has reached its rail, and reads Q after CLK has
       fallen.
     - ``tests/flop_char.test`` steps D in 1 ps with
       ``benches/dfxtp_hold_sweep.spice`` at three points, including CLK
       1.5 ns with D 0.01 ns. The glitches at the characterised hold lie
       within the bound, and 5 ps earlier the point fails on push-out. A
       run whose logs are not kept found the push-out bound failing first
       at every hold point at tt and ss, so in icdot_dfxtp_1 the new
       criterion moved no hold figure by more than the step control did.
     - closed

Later findings
--------------

Each row is a fault found in the landed library after the first review.

.. list-table::
   :header-rows: 1
   :widths: 5 27 8 25 25 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - F1
     - Domino CLK to Z rise tables at the 1.5 ns CLK slew held side
       inputs still rising, up to 13% slow.
     - medium
     - Side inputs reach their rail 0.5 ns before CLK's ramp starts.
     - ``tests/domino_clk_rise.test``
     - closed
   * - F2
     - Both domino models held Z at 1 for an input falling 20 ps after CLK,
       inside the negative Liberty fall setup, where the cell keeps Z at 0.
     - medium
     - Fall setups raised to 0; a fall during evaluation makes Z unknown.
     - ``tests/fall_window.test``
     - closed
   * - F3
     - The datasheet let users rely on Z holding after an input fell, and
       gave domino input capacitance without its CLK-low condition.
     - low
     - Both statements corrected in the datasheet and the guide.
     - the documents
     - closed

Changes to the plan
-------------------

The sizing of icdot_dfxtp_1 changed two statements of the plan.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - The plan says
     - What the measurements showed
     - Change
   * - Feedback inverters are minimum width with a long channel, weak
       enough that the input gate writes M at ss.
     - The input gate writes M uncontested while CLK is low. In the clock
       overlap the write completes or stops at a pass device's threshold
       whatever the feedback's channel length, while setup of a rising D at
       ss grew from 116 ps to 231 ps as the channel went from 0.15 um to
       1.0 um in the sizing runs.
     - The feedback inverters are minimum devices with a 0.15 um channel.
       The write during overlap is measured at ss and at ss with -40 C in
       ``make studies``.
   * - Weak devices get a longer L instead of a narrower W.
     - The kit's ss model of pfet_01v8_hvt has no valid bin at W 0.42 um
       and L 0.5 um, where ngspice stops.
     - A weak pfet_01v8_hvt of W 0.42 um uses L 0.8 um or more, as the
       keeper of icdot_dor4_1 does, or stays at 0.15 um.
