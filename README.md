# icdot

icdot is a SKY130 standard-cell library of footed domino gates with keepers, of the transmission-gate flip-flops that launch and capture them, and of the shuttle test structures that measure them. Every cell is drawn on the `sky130_fd_sc_hd` row template, so it abuts the kit's hd cells and is placed and routed among them.

## Cells

| Cell | Function | Ports besides VPWR VGND VPB VNB | Sites | State |
|---|---|---|---|---|
| icdot_clkinv_2 | clock inverter, drive 2, Y = !A | A Y | 4 | drawn, clean in layout sign-off, characterised at tt and ss |
| icdot_dor4_1 | footed domino OR4, Z = CLK & (A\|B\|C\|D), held until precharge | CLK A B C D Z | 11 | drawn, clean in layout sign-off, characterised at tt and ss |
| icdot_dfxtp_1 | rising-edge D flip-flop, transmission-gate master-slave | CLK D Q QN | 21 | drawn, clean in layout sign-off, characterised at tt and ss |

The other cells of the plan are listed in `signoff/pending` until they are built. The datasheet is `doc/library.rst`, and `doc/characterisation.rst` describes how the cells are measured.

## What you need

| Tool | Used for |
|---|---|
| Tcl 8.6 with tcllib | the `icdot` package, the tests |
| Magic | painting layouts, GDS and LEF |
| xschem | schematic netlists |
| ngspice | transistor-level benches |
| KLayout with its Python module (`$PYTHON_EXE`) | reading GDS in the tests |
| Icarus Verilog | the Verilog model tests |
| Yosys | the test that maps a register design onto the library's flip-flop |
| netgen | used by `signoff` for LVS |
| the sky130A kit in `$PDK_ROOT` | devices, hd cells, tool set-up |
| `signoff` | the project's sign-off |

`signoff` is the machine's sign-off command and the project's only sign-off. It judges DRC, LVS, LEF, abutment, originality, models and the specification. Its last line is the verdict, and only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that fails is on the list of open items in `signoff/pending`.

## Commands

| Command | What it does |
|---|---|
| `make` | builds every cell, runs the layout checks on each, characterises them at tt and ss and runs their benches (the main job) |
| `make margin` | runs `icdot::margin` on every cell that has benches of its own, at tt and ss |
| `make ci` | everything CI runs: build, characterisation, the project's tests, `signoff run` whole, then the open items. Each stage prints its wall time against its budget and the CPU time it used. |
| `make char` | Liberty per cell and corner with `make -j`, the merged `build/lib/icdot__*.lib`, and the Verilog views with specify delays |
| `make test` | the project's own tests, as many files at a time as `make ci` runs characterisation jobs, ending with a line `N passed, N failed` |
| `make netlists` | netlists every schematic in `cells/`, drawn or not |
| `make studies` | the studies of icdot_dfxtp_1 (clock inverter crossing, timing on the schematic and the extracted netlist, master write) into `reports/dfxtp_schematic.md`. CI never runs them, and a test fails when the report no longer matches the netlists. |
| `make share_cliff` | the share margin of icdot_dao21_1 against capacitance added to its stack node, on the extracted cell, into `reports/dao21_share_cliff.md`. CI never runs it, and a test fails when the report no longer matches the extracted netlist. |
| `make views` | copies the built LEF, Liberty and Verilog views over `lef/`, `lib/` and `verilog/`, and writes `reports/setup_hold.md` and the comparison tables with hd, `doc/hd_comparison.rst`, from the Liberty. CI never runs it. |
| `make layouts` | repaints `cells/CELL/CELL.mag` from `cells/CELL/layout.tcl`. CI never runs it. |

The Tcl package `icdot` loads in tclsh and in Magic. From the shell you run its commands through `tclsh tcl/icdot/cli.tcl`.

| Tcl command | What it does |
|---|---|
| `icdot::build CELL` | repaints the layout and compares it with the committed `.mag`, netlists the schematic with xschem, writes `build/gds` and `build/lef` with Magic, and runs `signoff extract` for `build/extracted/CELL.spice` |
| `icdot::verify CELL` | runs `signoff run signoff/icdot.toml --only drc,lvs,lef,abutment,original` and prints the cell's items and the verdict |
| `icdot::char CELL -corner C` | characterises a cell at tt or ss on its extracted netlist into `build/lib/C/CELL.lib`, printing its transient count, its time and the CPU time of its ngspice sessions. `icdot::char -merge -corner C` checks each cell's file and joins the cells in the configuration's order. |
| `icdot::verilog CELL` | writes `build/verilog/CELL.v`, the model of `cells/CELL/CELL.v` with specify delays from the tt Liberty file |
| `icdot::margin CELL -corner C` | runs the cell's own benches, those whose names start with its short name (`dor4_keeper` for icdot_dor4_1), through `signoff sim` at tt or ss and prints what signoff prints. It judges nothing itself. |
| `icdot::netlist CELL` | netlists the schematic of any cell folder into `build/netlist/CELL.spice`, before the cell is drawn and listed in the configuration |

The commands take `-root DIR` for another copy of the project, reject an unknown cell or option with a one-line error and a non-zero exit, and write only under `build/`. Every other failure also ends a command with one line that names it, including a file that cannot be written, an unset `PDK_ROOT` and ngspice missing from `PATH`. The package loads without `PDK_ROOT`, and only the commands that use the kit ask for it. `make char` stops with make's "No rule to make target" when a cell's extracted netlist is missing, and keeps the Liberty file it has. Magic in batch mode exits 0 after a Tcl error, so `icdot::build` judges its outputs, not Magic's exit status.

## Repository

| Folder | Holds |
|---|---|
| `tcl/icdot/` | the Tcl package, the template painter and the Magic scripts |
| `cells/CELL/` | schematic, symbol, layout script, painted layout and Verilog function model of each cell |
| `lef/`, `lib/`, `verilog/` | committed LEF, Liberty and Verilog views, compared with the built ones by `signoff run` |
| `benches/` | ngspice decks |
| `scripts/` | the stage timer of `make ci` and the study scripts |
| `signoff/` | `icdot.toml`, the locked limits copy and `pending` |
| `tests/` | tcltest files, `tests/cases/` for inputs written here, `tests/faults/` for planted faults, `tests/verilog/` for the Verilog model testbenches. Files taken from elsewhere would go in `tests/fixtures/`, and there are none yet. |
| `doc/` | the user guide in reStructuredText |
| `reports/` | short generated reports |

## Reference documents

The design starts from four documents in Chinese. The project cites them by title in translation and section.

- Understanding the edge-triggered D flip-flop from scratch: schematic and simulation
- From "explained well" to "used well": what the D flip-flop really is
- Section 4.7, CMOS flip-flops (textbook)
- Lock-detect circuit: analysis and implementation (thesis excerpt)
