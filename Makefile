# icdot library build

SHELL := /bin/bash
TCLSH ?= tclsh
ICDOT := $(TCLSH) tcl/icdot/cli.tcl
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
STAGE := bash scripts/stage.sh
CELLS := $(shell sed -n '/^\[library\]/,/^\[\[/s/^cells *= *\[\(.*\)\]/\1/p' signoff/icdot.toml | tr -d '",')

SCHEMATICS := $(patsubst cells/%/,%,$(sort $(dir $(wildcard cells/*/*.sch))))
CORNERS := tt ss

JOBS ?= $(shell nproc)
LIBNAME_tt := tt_025C_1v80
LIBNAME_ss := ss_100C_1v60
# Cells longest first, so that make -j starts the flip-flops and the
# domino cells early.
CHARACTERISED := $(CELLS)
CHAR_ORDER := $(filter icdot_df%,$(CELLS)) $(filter icdot_dor%,$(CELLS)) $(filter-out icdot_df% icdot_dor%,$(CELLS))
CELL_LIBS := $(foreach cell,$(CHAR_ORDER),$(foreach corner,$(CORNERS),build/lib/$(corner)/$(cell).lib))
LIBS := $(foreach corner,$(CORNERS),build/lib/icdot__$(LIBNAME_$(corner)).lib)
VERILOG := $(foreach cell,$(CHARACTERISED),build/verilog/$(cell).v)

# cells with benches of their own, whose names start with the short name
BENCHES := $(shell awk -F'"' '/^\[/ {bench = ($$0 == "[[bench]]")} bench && /^name *=/ {print $$2}' signoff/icdot.toml)
MARGIN_CELLS := $(foreach cell,$(CELLS),$(if $(filter $(word 2,$(subst _, ,$(cell)))_%,$(BENCHES)),$(cell)))

.PHONY: all netlists build verify char margin ci test signoff pending views layouts studies share_cliff clean

all: build verify char margin

netlists:
	@for cell in $(SCHEMATICS); do $(ICDOT) netlist $$cell || exit 1; done

build: netlists
	@for cell in $(CELLS); do $(ICDOT) build $$cell || exit 1; done

verify:
	@for cell in $(CELLS); do $(ICDOT) verify $$cell || exit 1; done

# Liberty per cell and corner, merged per corner, and the Verilog views.
# The per-cell files are named targets, so that make neither deletes them
# nor skips one that is missing: the Verilog views and the tests read them.
# The rules are static pattern rules over the cell list. A plain pattern
# rule whose extracted netlist is missing does not apply, and make would
# then keep an old Liberty file and report nothing to be done.
char: $(CELL_LIBS) $(LIBS) $(VERILOG)

$(filter build/lib/tt/%,$(CELL_LIBS)): build/lib/tt/%.lib: build/extracted/%.spice
	@$(ICDOT) char $* -corner tt

$(filter build/lib/ss/%,$(CELL_LIBS)): build/lib/ss/%.lib: build/extracted/%.spice
	@$(ICDOT) char $* -corner ss

$(LIBS): build/lib/icdot__%.lib: $(CELL_LIBS)
	@$(ICDOT) char -merge -corner $(firstword $(subst _, ,$*))

# A Verilog view is the cell's model with the specify block of its tt
# Liberty, so it follows both.
.SECONDEXPANSION:
$(VERILOG): build/verilog/%.v: build/lib/tt/%.lib cells/$$*/$$*.v
	@$(ICDOT) verilog $*

# the dynamic-node and storage benches of each cell at tt and ss
margin:
	@for cell in $(MARGIN_CELLS); do for corner in $(CORNERS); do $(ICDOT) margin $$cell -corner $$corner || exit 1; done; done

test:
	@ICDOT_TEST_JOBS=$(JOBS) $(TCLSH) tests/all.tcl

signoff:
	signoff run signoff/icdot.toml

pending:
	@echo "Open items (signoff/pending):"
	@grep -v '^#' signoff/pending | grep -v '^ *$$'

# Everything CI runs, each stage against its budget in seconds.
ci:
	@$(STAGE) build 300 $(MAKE) --no-print-directory build
	@$(STAGE) characterisation 1200 $(MAKE) --no-print-directory -j$(JOBS) char
	@$(STAGE) test 600 $(MAKE) --no-print-directory test
	@$(STAGE) signoff 1200 $(MAKE) --no-print-directory signoff
	@$(MAKE) --no-print-directory pending

# Copy built views over the committed ones. CI never runs this.
views:
	cp build/lef/*.lef lef/
	cp build/lib/icdot__*.lib lib/
	cp build/verilog/*.v verilog/
	$(TCLSH) scripts/constraints_report.tcl reports/setup_hold.md $(foreach corner,$(CORNERS),lib/icdot__$(LIBNAME_$(corner)).lib)
	$(TCLSH) scripts/hd_compare.tcl doc/hd_comparison.rst $(foreach corner,$(CORNERS),lib/icdot__$(LIBNAME_$(corner)).lib)

# Repaint the committed layouts from their scripts. CI never runs this.
layouts:
	@for cell in $(CELLS); do \
	    if [ -f cells/$$cell/layout.tcl ]; then \
	        $(MAGIC) tcl/icdot/paint.tcl $$PWD $$cell cells/$$cell > build/paint-$$cell.log 2>&1 || exit 1; \
	        grep '^painted' build/paint-$$cell.log || { cat build/paint-$$cell.log; exit 1; }; \
	    fi; \
	done

# Schematic studies of icdot_dfxtp_1, one process per corner. CI never
# runs them; reports/dfxtp_schematic.md records the netlist they used.
STUDY := build/study
EXTRACTED_DFXTP := build/extracted/icdot_dfxtp_1.spice
studies: netlists
	@mkdir -p $(STUDY)
	@pids=""; for corner in $(CORNERS); do \
	    $(TCLSH) scripts/clock_crossing.tcl $$corner build/netlist/icdot_dfxtp_1.spice $(STUDY)/crossing_$$corner.txt & pids="$$pids $$!"; \
	    $(TCLSH) scripts/dfxtp_study.tcl $$corner build/netlist/icdot_dfxtp_1.spice $(STUDY)/dfxtp_$$corner.txt & pids="$$pids $$!"; \
	done; \
	for corner in ss ss_cold; do \
	    $(TCLSH) scripts/dfxtp_write.tcl $$corner build/netlist/icdot_dfxtp_1.spice $(STUDY)/write_$$corner.txt & pids="$$pids $$!"; \
	done; \
	if [ -f $(EXTRACTED_DFXTP) ]; then for corner in $(CORNERS); do \
	    $(TCLSH) scripts/dfxtp_study.tcl $$corner $(EXTRACTED_DFXTP) $(STUDY)/extracted_$$corner.txt & pids="$$pids $$!"; \
	done; fi; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; exit $$status
	$(TCLSH) scripts/dfxtp_report.tcl build/netlist/icdot_dfxtp_1.spice $(STUDY) reports/dfxtp_schematic.md \
	    $(if $(wildcard $(EXTRACTED_DFXTP)),$(EXTRACTED_DFXTP))

# The share margin of icdot_dao21_1 against capacitance added to its
# stack node, on the extracted cell. CI never runs it.
share_cliff:
	$(TCLSH) scripts/dao21_share_cliff.tcl build/extracted/icdot_dao21_1.spice reports/dao21_share_cliff.md

clean:
	rm -rf build
