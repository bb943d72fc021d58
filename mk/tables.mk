# gm/ID tables

TABLES_DIR ?= build/tables
PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
TABLE_LIBRARY := $(PDK_ROOT)/$(PDK)/libs.tech/combined/sky130.lib.spice

# List the tables from the sweep script, and group them by device and corner
TABLE_NAMES := $(shell tclsh scripts/tables.tcl -list)
TABLE_FILES := $(addprefix $(TABLES_DIR)/,$(TABLE_NAMES))
TABLE_SWEEPS := $(sort $(foreach name,$(TABLE_NAMES),$(dir $(name))$(firstword $(subst _W, ,$(notdir $(name))))))

# Stamp this run, so that the closing line counts only the sweeps it ran
TABLES_RUN := $(shell date +%s.%N)

.PHONY: tables

tables: $(TABLE_FILES)
	@test $(words $(TABLE_NAMES)) -gt 0 || { echo "tables: scripts/tables.tcl -list named no tables" >&2; exit 1; }
	@ran=$$(grep -lx '$(TABLES_RUN)' $(TABLES_DIR)/run/*/made 2>/dev/null | wc -l); \
	if [ $$ran -eq 0 ]; then \
		echo "tables: all $(words $(TABLE_FILES)) tables in $(TABLES_DIR) are up to date"; \
	else \
		awk -v ran=$$ran -v sweeps=$(words $(TABLE_SWEEPS)) -v start=$(TABLES_RUN) -v now=$$(date +%s.%N) \
			'BEGIN { printf "tables: ran %d of %d sweeps in %.1f s\n", ran, sweeps, now - start }'; \
	fi

# Stop before any sweep when the kit is not installed
$(TABLE_LIBRARY):
	@echo "tables: kit $(PDK) has no model library $@ (check PDK_ROOT and PDK)" >&2; exit 1

# Keep the tables when a sweep fails. The sweep script writes each one whole
# through a temporary name, and on a failed grouped rule make would delete
# every sibling table it had not yet looked at.
.PRECIOUS: $(TABLE_FILES)

# Run one sweep per device and corner into its own run folder, so that a
# missing or stale table reruns only the sweep that writes it. lib/gmid.tcl
# is not a prerequisite, because it only names the tables, and a change to
# its grid shows up as tables that do not exist yet.
define table-sweep
$(addprefix $(TABLES_DIR)/,$(filter $(1)_W%,$(TABLE_NAMES))) &: scripts/tables.tcl $(TABLE_LIBRARY)
	@PDK_ROOT=$(PDK_ROOT) PDK=$(PDK) tclsh scripts/tables.tcl $(subst /, ,$(1)) $(TABLES_DIR)
	@echo $(TABLES_RUN) > $(TABLES_DIR)/run/$(subst /,_,$(1))/made
endef
$(foreach sweep,$(TABLE_SWEEPS),$(eval $(call table-sweep,$(sweep))))
