# gm/ID tables

TABLES_DIR ?= build/tables
TABLE_DEVICES := nfet_01v8_lvt pfet_01v8_lvt
TABLE_CORNERS := tt ss ff
PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
TABLE_LIBRARY := $(PDK_ROOT)/$(PDK)/libs.tech/combined/sky130.lib.spice
TABLE_STAMPS := $(foreach device,$(TABLE_DEVICES),$(foreach corner,$(TABLE_CORNERS),$(TABLES_DIR)/stamp/$(device)/$(corner)))

.PHONY: tables tables-clock

tables: $(TABLE_STAMPS)
	@start=$$(cat $(TABLES_DIR)/stamp/clock); now=$$(date +%s.%N); \
	awk -v start=$$start -v now=$$now 'BEGIN { printf "tables: built in %.0f s\n", now - start }'

# Record the start time before any sweep runs
tables-clock:
	@mkdir -p $(TABLES_DIR)/stamp
	@date +%s.%N > $(TABLES_DIR)/stamp/clock

# Run one sweep per device and corner, each in its own run folder
$(TABLES_DIR)/stamp/%: scripts/tables.tcl $(TABLE_LIBRARY) | tables-clock
	@mkdir -p $(@D)
	@PDK_ROOT=$(PDK_ROOT) PDK=$(PDK) tclsh scripts/tables.tcl $(patsubst %/,%,$(dir $*)) $(notdir $*) $(TABLES_DIR)
	@touch $@
