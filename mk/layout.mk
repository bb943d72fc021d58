# Error amplifier layout

MAGIC ?= magic
PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
EA_LEAF_CELLS := $(wildcard cells/ea_*.mag)

.PHONY: layout

layout: build/gds/ldo_ea.gds

# Remove the old GDS first and test for the new one, because Magic exits 0 when its script fails to parse
build/gds/ldo_ea.gds: scripts/place_ea.tcl lib/ea.tcl design/ldo/sizes.tcl $(EA_LEAF_CELLS)
	@rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc scripts/place_ea.tcl </dev/null
	@test -s $@ || { echo "layout: $@ was not written" >&2; exit 1; }
