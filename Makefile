ifndef PDK_ROOT
$(error PDK_ROOT is not set)
endif
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON ?= $(or $(PYTHON_EXE),python3)
BUILD = build

SLICES = dp_tapend dp_and2 dp_or4 dp_mux2 dp_clkdrv
ARRAYS = dp_and2_tapped dp_or4_tapped dp_mux2_tapped dp_clkdrv_tapped \
	dp_and2_x3 dp_or4_x3 dp_mux2_x3 dp_pairs dp_rows_vdd dp_rows_vss
CELLS = $(SLICES) $(ARRAYS)

SLICE_SOURCES = $(filter-out slices/array_lef.tcl,$(wildcard slices/*.tcl))
SLICE_STAMP = $(BUILD)/slices.stamp
ARRAY_STAMP = $(BUILD)/arrays.stamp

# Prints how long a stage took, and keeps its exit status.
define timed
	@start=$$(date +%s); $(2); status=$$?; \
	awk -v s=$$start -v e=$$(date +%s) -v n=$(1) 'BEGIN { printf "stage %s: %.1f min\n", n, (e - s) / 60 }'; \
	exit $$status
endef

.PHONY: all cells lef views bola kit kit-ci sram bench signoff pending unit test clean

all: cells bola

cells: $(ARRAY_STAMP)

# Magic draws every slice as one flat cell and writes its GDS, LEF and ports.
$(SLICE_STAMP): $(SLICE_SOURCES)
	@mkdir -p $(BUILD)
	$(call timed,build,DP_CELLS="$(SLICES)" DP_BUILD=$(abspath $(BUILD)) $(MAGIC) slices/build.tcl < /dev/null > $(BUILD)/slices.log 2>&1 || { tail -20 $(BUILD)/slices.log; exit 1; })
	@touch $@

# The arrays are placed from the slices' own GDS outside Magic, which would
# fill implant gaps between the slices in the parent cell. Magic only reads
# them back to write their LEFs.
$(ARRAY_STAMP): $(SLICE_STAMP) slices/assemble.py slices/array_lef.tcl
	$(call timed,assemble,$(PYTHON) slices/assemble.py --build $(BUILD) $(ARRAYS) && { DP_ARRAYS="$(ARRAYS)" DP_BUILD=$(abspath $(BUILD)) $(MAGIC) slices/array_lef.tcl < /dev/null > $(BUILD)/arrays.log 2>&1 || { tail -20 $(BUILD)/arrays.log; exit 1; }; })
	@touch $@

# Copies the LEFs just written, of the slices and the arrays, over the committed ones.
lef: cells
	cp $(foreach cell,$(CELLS),$(BUILD)/lef/$(cell).lef) lef/

# Writes the schematics (cells/), Verilog models (verilog/) and sign-off
# entries (signoff/arrays.toml) of the arrays from their rows and slices,
# over the committed ones.
views:
	$(PYTHON) slices/views.py

# BOLA
# Bola exits 1 on a finding and 2 when it cannot judge a cell. Our own cells
# must give neither. On the kit's cells findings are expected and reported,
# and only a cell that cannot be judged stops the run.
KIT = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
KIT_LEF = $(KIT)/lef/sky130_fd_sc_hd.lef
KIT_CELLS = $(sort $(basename $(notdir $(wildcard $(KIT)/mag/sky130_fd_sc_hd__*.mag))))
KIT_CI_CELLS = $(shell grep -v '^\#' tests/cases/kit_cells.txt)

bola: cells
	@mkdir -p $(BUILD)/bola
	@printf '%s\n' $(foreach cell,$(SLICES),"$(BUILD)/mag/$(cell).mag lef/$(cell).lef") \
		$(foreach cell,$(CELLS),"$(BUILD)/gds/$(cell).gds lef/$(cell).lef") > $(BUILD)/bola/cells.list
	$(call timed,bola,bin/bola --list $(BUILD)/bola/cells.list --json $(BUILD)/bola/findings.json > $(BUILD)/bola/report.txt; found=$$?; cat $(BUILD)/bola/report.txt; [ $$found -eq 0 ])

define kit_run
	@mkdir -p $(BUILD)/$(1)
	@printf '%s\n' $(foreach cell,$(2),"$(KIT)/mag/$(cell).mag $(KIT_LEF) $(cell)") > $(BUILD)/$(1)/cells.list
	@start=$$(date +%s); bin/bola --list $(BUILD)/$(1)/cells.list --json $(BUILD)/$(1)/findings.json > $(BUILD)/$(1)/report.txt; status=$$?; \
	echo $$(( $$(date +%s) - start )) > $(BUILD)/$(1)/seconds; tail -1 $(BUILD)/$(1)/report.txt; \
	awk -v s=$$(cat $(BUILD)/$(1)/seconds) 'BEGIN { printf "stage $(1): %.1f min\n", s / 60 }'; \
	if [ $$status -gt 1 ]; then grep '^bola: error' $(BUILD)/$(1)/report.txt; exit 1; fi
endef

# The four SRAM macros, each read from its GDS in a Bola run of its own, so
# that they run side by side
SRAM = $(PDK_ROOT)/sky130A/libs.ref/sky130_sram_macros
SRAM_CELLS = $(sort $(basename $(notdir $(wildcard $(SRAM)/gds/*.gds))))

sram:
	@for cell in $(SRAM_CELLS); do \
		mkdir -p $(BUILD)/sram/$$cell; \
		echo "$(SRAM)/gds/$$cell.gds $(SRAM)/lef/$$cell.lef $$cell" > $(BUILD)/sram/$$cell/cells.list; \
		( start=$$(date +%s); bin/bola --list $(BUILD)/sram/$$cell/cells.list --json $(BUILD)/sram/$$cell/findings.json \
			> $(BUILD)/sram/$$cell/report.txt; echo $$? > $(BUILD)/sram/$$cell/status; \
			echo $$(( $$(date +%s) - start )) > $(BUILD)/sram/$$cell/seconds ) & \
	done; wait
	@for cell in $(SRAM_CELLS); do tail -1 $(BUILD)/sram/$$cell/report.txt; \
		[ $$(cat $(BUILD)/sram/$$cell/status) -le 1 ] || { grep '^bola: error' $(BUILD)/sram/$$cell/report.txt; exit 1; }; done

# Every cell of the kit and the SRAM macros, and the summary in
# doc/kit_findings.md, with the notes of doc/kit_notes.md after it
kit: sram
	$(call kit_run,kit,$(KIT_CELLS))
	tclsh bola/kit_report.tcl $(BUILD)/kit doc/kit_notes.md $(addprefix $(BUILD)/sram/,$(SRAM_CELLS)) > $(BUILD)/kit/kit_findings.md
	cp $(BUILD)/kit/kit_findings.md doc/kit_findings.md

# The twenty kit cells that CI runs
kit-ci:
	$(call kit_run,kit-ci,$(KIT_CI_CELLS))

# Bola against Magic's own load and lef write, with doc/speed.md as the
# result. It takes more than an hour and is not part of the tests.
bench:
	@mkdir -p $(BUILD)/bench
	tclsh bola/bench.tcl $(abspath $(BUILD))/bench $(BUILD)/bench/speed.md
	cp $(BUILD)/bench/speed.md doc/speed.md

signoff: cells
	$(call timed,signoff-slices,signoff run signoff/slices.toml)
	$(call timed,signoff-blocks,signoff run signoff/blocks.toml)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# The test runner prints its own time, so that its count stays the last line.
unit:
	@PYTHON="$(PYTHON)" tclsh tests/run.tcl

test: cells bola kit-ci signoff pending unit

clean:
	rm -rf $(BUILD)
