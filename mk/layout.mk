# Error amplifier layout

MAGIC ?= magic
PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
LAYOUT_MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc

# List the leaf cells by name from ea::units in lib/ea.tcl, or nothing when it fails to load
EA_UNITS := $(shell echo 'if {[catch {source lib/ea.tcl; dict keys $$ea::units} units]} {exit 1}; puts $$units' | tclsh)
EA_LEAF_CELLS := $(patsubst %,cells/%.mag,$(EA_UNITS))

.PHONY: layout layout-units

layout: build/gds/ldo_ea.gds

# Remove the old GDS first and test for the new one, because Magic exits 0 when its script fails to parse
build/gds/ldo_ea.gds: $(LAYOUT_MAGICRC) $(if $(EA_UNITS),$(EA_LEAF_CELLS),layout-units) scripts/place_ea.tcl lib/ea.tcl design/ldo/sizes.tcl
	@rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(LAYOUT_MAGICRC) scripts/place_ea.tcl </dev/null
	@test -s $@ || { echo "layout: Magic left no GDS, or an empty one, at $@" >&2; exit 1; }

# Fail when the cell list cannot be read, because an empty list would let a stale GDS pass as current
layout-units:
	@echo "layout: could not list the leaf cells of ea::units in lib/ea.tcl" >&2; exit 1

# Stop when the kit's magicrc is missing, because Magic would fall back to its minimum technology
$(LAYOUT_MAGICRC):
	@echo "layout: kit $(PDK) has no magicrc $@ (check PDK_ROOT and PDK)" >&2; exit 1

# Name a leaf cell that ea::units lists but cells/ lacks
$(EA_LEAF_CELLS):
	@echo "layout: leaf cell $@ is missing (ea::units in lib/ea.tcl lists it)" >&2; exit 1
