# anklet-tia build
#
# make            netlists of the xschem cells
# make test       tcltest suite of the measurement scripts
# make tran       whole-IP transient at tt, printing its figures
# make signoff    signoff run on signoff/tia.toml (several minutes)

SHELL := /bin/bash
.SHELLFLAGS := -e -o pipefail -c

CELLS := tia_bias tia_vcmbuf tia_opamp tia_fbnet
NETLIST_DIR := build/netlist
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
TCLSH ?= tclsh

.PHONY: all netlists test tran signoff tools clean

all: netlists

tools:
	@test -n "$(PDK_ROOT)" || { echo "error: PDK_ROOT is not set" >&2; exit 1; }
	@test -f "$(XSCHEMRC)" || { echo "error: no ihp-sg13g2 xschemrc under PDK_ROOT ($(XSCHEMRC))" >&2; exit 1; }
	@for tool in xschem ngspice $(TCLSH) signoff; do \
	  command -v $$tool >/dev/null || { echo "error: $$tool is not installed" >&2; exit 1; }; done

netlists: $(CELLS:%=$(NETLIST_DIR)/%.spice)

# xschem wants its own folder under HOME before the first run, and runs
# that start together need an in-memory undo buffer.
$(NETLIST_DIR)/%.spice: xschem/%.sch | tools
	@mkdir -p $(NETLIST_DIR) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	  -o $(abspath $(NETLIST_DIR)) -N $*.spice $<
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "error: xschem wrote no subcircuit $* in $@" >&2; rm -f $@; exit 1; }

test:
	@command -v $(TCLSH) >/dev/null || { echo "error: $(TCLSH) is not installed" >&2; exit 1; }
	$(TCLSH) tests/all.tcl

tran: netlists
	signoff sim signoff/tia.toml tran --corner tt

signoff: netlists
	signoff run signoff/tia.toml

clean:
	rm -rf build
