# dally-tia build and user targets
SHELL := bash
LEAVES := tia_bias tia_ota tia_fb tia_vcm tia_ctrl
NETLIST := build/netlist
XSCHEM := xschem -q -x --rcfile xschem/xschemrc
PYTHON ?= python3

CORNER ?= tt
TEMP ?= 27
RANGE ?= hi
VDD ?= 0.6

.PHONY: all netlist symbols cosim tia wake test clean

all: netlist cosim

# leaf netlists from xschem, as subcircuits
netlist: $(LEAVES:%=$(NETLIST)/%.spice)

$(NETLIST)/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p $(NETLIST) $(HOME)/.xschem
	$(XSCHEM) -n -s --tcl 'set top_is_subckt 1; set undo_type memory' -o $(NETLIST) -N $*.spice $<
	@test -s $@ || { echo "xschem wrote no netlist for $*" >&2; exit 1; }

# symbols are committed; this remakes them after a pin change
symbols:
	@mkdir -p $(HOME)/.xschem
	for c in $(LEAVES); do \
	  $(XSCHEM) --tcl 'set undo_type memory' --command "xschem load xschem/$$c.sch; xschem make_symbol; xschem exit closewindow force" || exit 1; \
	done

clean:
	rm -rf build
