# sautune-mirror: one target per view.
#   make        every layout and netlist, then the sign-off
#   make test   the own tests, then the same sign-off
# Each signoff configuration is run once by either target.
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
PYTHON_EXE ?= python3
LIB := $(wildcard lib/*.tcl)
BLOCKS := $(filter-out blocks/%_list.tcl,$(wildcard blocks/*.tcl))
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all layout gds netlist signoff test clean
all: signoff

# layout: Magic draws build/mag/CELL.mag and writes build/gds/CELL.gds
# (the gds view comes with it); it stops on any Magic DRC error. Magic's
# GDS lacks EXTBlock over rppd bodies, so blocks/extblock.py adds it to
# every GDS of the list before signoff reads them.
layout gds: build/gds/.prims build/gds/.mirror

gds_of = $(shell echo 'source $(1); foreach {c p a} $$::sautune_cells {puts build/gds/$$c.gds}' | tclsh)

build/gds/.prims: $(LIB) $(BLOCKS) blocks/prims_list.tcl blocks/extblock.py lib/rules.tcl
	CELLS=blocks/prims_list.tcl $(MAGIC) blocks/layout.tcl
	$(PYTHON_EXE) blocks/extblock.py $(call gds_of,blocks/prims_list.tcl)
	touch $@

build/gds/.mirror: $(LIB) $(BLOCKS) blocks/mirror_list.tcl blocks/extblock.py lib/rules.tcl
	CELLS=blocks/mirror_list.tcl $(MAGIC) blocks/layout.tcl
	$(PYTHON_EXE) blocks/extblock.py $(call gds_of,blocks/mirror_list.tcl)
	touch $@

# netlist: the primitives' own writers, and xschem for the blocks
netlist: build/netlist/.prims build/netlist/mirror_core.spice

build/netlist/.prims: $(LIB) blocks/prims_list.tcl
	tclsh lib/netlist.tcl blocks/prims_list.tcl
	touch $@

build/netlist/%.spice: xschem/%.sch xschem/%.sym xschem/netlist.sh
	bash xschem/netlist.sh $* build/netlist

# signoff: every configuration, each once; all run even if one fails
signoff: layout netlist
	@st=0; for c in $(CONFIGS); do signoff run $$c || st=1; done; exit $$st

test: layout netlist
	@st=0; bash tests/run.sh || st=1; \
	for c in $(CONFIGS); do signoff run $$c || st=1; done; exit $$st

clean:
	rm -rf build
