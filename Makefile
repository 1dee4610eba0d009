# ------------------------------------------------------------------------
# Makefile
# Layouts, netlists, sign-off and tests of sautune-mirror
# ------------------------------------------------------------------------
SHELL := /bin/bash

export PDK_ROOT ?= /opt/pdk
export PDK      := ihp-sg13g2
MAGICRC    := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
MAGIC      := magic -dnull -noconsole -rcfile $(MAGICRC)
PYTHON_EXE ?= python3
LIB        := $(wildcard lib/*.tcl)
BLOCKS     := $(filter-out blocks/%_list.tcl,$(wildcard blocks/*.tcl))
LOG        := build/log

# the one list of sign-off configurations; `make -s configs` prints it
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all layout gds netlist signoff test clean char sizing-report configs
all: signoff

configs:
	@echo $(CONFIGS)

# ---- layout -----------------------------------------------------------------

# Magic's GDS lacks EXTBlock over rppd bodies, so blocks/extblock.py adds
# it to every GDS of a list before signoff reads them.
layout gds: build/gds/.prims build/gds/.mirror

gds_of = $(shell echo 'source $(1); foreach {c p a} $$::sautune_cells {puts build/gds/$$c.gds}' | tclsh)

# Magic's banner and chatter go to a log; its layout lines and, on an
# error, the log's tail reach the terminal
magic_run = @mkdir -p $(LOG); \
	if CELLS=$(1) $(MAGIC) blocks/layout.tcl >$(LOG)/$(2).log 2>&1; then \
	    grep '^layout:' $(LOG)/$(2).log; \
	else \
	    tail -30 $(LOG)/$(2).log; \
	    echo "make: Magic failed on $(1), log $(LOG)/$(2).log" >&2; exit 1; \
	fi

build/gds/.prims: $(LIB) $(BLOCKS) blocks/prims_list.tcl blocks/extblock.py
	$(call magic_run,blocks/prims_list.tcl,layout_prims)
	$(PYTHON_EXE) blocks/extblock.py $(call gds_of,blocks/prims_list.tcl)
	touch $@

build/gds/.mirror: $(LIB) $(BLOCKS) blocks/mirror_list.tcl blocks/extblock.py
	$(call magic_run,blocks/mirror_list.tcl,layout_mirror)
	$(PYTHON_EXE) blocks/extblock.py $(call gds_of,blocks/mirror_list.tcl)
	touch $@

# ---- netlist ----------------------------------------------------------------

netlist: build/netlist/.prims build/netlist/mirror_core.spice build/netlist/mirror_ota.spice \
         build/netlist/trim_dac.spice build/netlist/mirror.spice

build/netlist/.prims: $(LIB) blocks/prims_list.tcl
	tclsh lib/netlist.tcl blocks/prims_list.tcl
	touch $@

build/netlist/%.spice: xschem/%.sch xschem/%.sym xschem/netlist.sh
	bash xschem/netlist.sh $* build/netlist

# xschem writes the sub-circuits into the mirror's netlist
build/netlist/mirror.spice: $(foreach c,mirror_core mirror_ota trim_ladder tap_selector,xschem/$(c).sch xschem/$(c).sym)
build/netlist/trim_dac.spice: $(foreach c,trim_ladder tap_selector,xschem/$(c).sch xschem/$(c).sym)

# ---- sizing -----------------------------------------------------------------

# both rewrite committed files; char re-simulates, so neither is part of all
char:
	tclsh sizing/char.tcl

sizing-report:
	tclsh sizing/report.tcl

# ---- sign-off and tests -----------------------------------------------------

# Each configuration once, all of them even if one fails; after each run
# its spec table as signoff wrote it, then its verdict line again. It sets
# st=1 if a run fails.
signoff_loop = mkdir -p $(LOG); \
	for c in $(CONFIGS); do \
	    n=$$(basename $$c .toml); \
	    signoff run $$c 2>&1 | tee $(LOG)/signoff_$$n.log; \
	    [ $${PIPESTATUS[0]} -eq 0 ] || st=1; \
	    echo; \
	    if [ -f build/signoff/$$n/spec/table.md ]; then cat build/signoff/$$n/spec/table.md; echo; fi; \
	    tail -1 $(LOG)/signoff_$$n.log; \
	done

signoff: layout netlist
	@st=0; $(signoff_loop); exit $$st

test: layout netlist
	@st=0; bash tests/run.sh || st=1; $(signoff_loop); exit $$st

clean:
	rm -rf build
