ifndef PDK_ROOT
$(error PDK_ROOT is not set)
endif
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON ?= $(or $(PYTHON_EXE),python3)
BUILD = build

SLICES = dp_tapend dp_and2
ARRAYS = dp_and2_tapped dp_and2_x3 dp_rows_vdd dp_rows_vss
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

.PHONY: all cells lef signoff pending unit test clean

all: cells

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

signoff: cells
	$(call timed,signoff-slices,signoff run signoff/slices.toml)
	$(call timed,signoff-blocks,signoff run signoff/blocks.toml)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# The test runner prints its own time, so that its count stays the last line.
unit:
	@PYTHON="$(PYTHON)" tclsh tests/run.tcl

test: cells signoff pending unit

clean:
	rm -rf $(BUILD)
