# lahar-sizer

SHELL := /bin/bash
JOBS ?= 2
export LAHAR_JOBS := $(JOBS)
MAKEFLAGS += --no-print-directory
PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
export PDK_ROOT PDK

# Delete a target whose rule fails, so that a half-written file never looks current
.DELETE_ON_ERROR:

.PHONY: all size netlist signoff test unit check-size

all: tables size netlist layout

include mk/tables.mk
include mk/layout.mk

# Size the LDO from the targets and write design/ldo/sizes.tcl
size: tables
	tclsh scripts/size.tcl -tables $(TABLES_DIR)

# Write the schematic netlists; fails when the sizes are stale
netlist:
	tclsh scripts/netlist.tcl

# Size again into build/ so that sign-off can compare with the committed views
check-size: tables
	tclsh scripts/size.tcl -tables $(TABLES_DIR) -sizes build/size/sizes.tcl -report build/size/ea_report.txt -ldo_report build/size/ldo_report.txt
	tclsh scripts/netlist.tcl -sizes build/size/sizes.tcl -out build/size

signoff: netlist layout check-size
	signoff run signoff/ldo.toml

unit:
	tclsh tests/all.tcl

test:
	$(MAKE) -j$(JOBS) tables
	$(MAKE) unit
	$(MAKE) signoff
