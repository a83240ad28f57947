ifndef PDK_ROOT
$(error PDK_ROOT is not set)
endif
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
BUILD = build

SLICES = dp_tapend dp_and2
ARRAYS = dp_and2_tapped dp_and2_x3 dp_rows_vdd dp_rows_vss
CELLS = $(SLICES) $(ARRAYS)

SOURCES = $(wildcard slices/*.tcl)
STAMP = $(BUILD)/cells.stamp

# Prints how long a stage took, and keeps its exit status.
define timed
	@start=$$(date +%s); $(2); status=$$?; \
	awk -v s=$$start -v e=$$(date +%s) -v n=$(1) 'BEGIN { printf "stage %s: %.1f min\n", n, (e - s) / 60 }'; \
	exit $$status
endef

.PHONY: all cells lef signoff pending unit test clean

all: cells

cells: $(STAMP)

$(STAMP): $(SOURCES)
	@mkdir -p $(BUILD)
	$(call timed,build,DP_CELLS="$(CELLS)" DP_BUILD=$(abspath $(BUILD)) $(MAGIC) slices/build.tcl > $(BUILD)/cells.log 2>&1 || { tail -20 $(BUILD)/cells.log; exit 1; })
	@touch $@

# Copies the LEFs just written over the committed ones.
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
	@tclsh tests/run.tcl

test: cells signoff pending unit

clean:
	rm -rf $(BUILD)
