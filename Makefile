# sautune-mirror: one target per view. "make" builds every layout and
# netlist and runs the sign-off; "make test" runs the own tests and the
# sign-off.
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
LIB := $(wildcard lib/*.tcl)

.PHONY: all layout gds netlist signoff test clean
all: signoff

# Magic writes build/mag/*.mag and build/gds/*.gds together
layout gds: build/gds/.prims

build/gds/.prims: $(LIB) blocks/layout.tcl blocks/prims_list.tcl
	CELLS=blocks/prims_list.tcl $(MAGIC) blocks/layout.tcl
	touch $@

netlist: build/netlist/.prims

build/netlist/.prims: $(LIB) blocks/prims_list.tcl
	tclsh lib/netlist.tcl blocks/prims_list.tcl
	touch $@

signoff: layout netlist
	signoff run signoff/prims.toml

test: layout netlist
	signoff run signoff/prims.toml

clean:
	rm -rf build
