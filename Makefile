# dally-tia build and user targets
SHELL := bash
LEAVES := tia_bias tia_ota tia_fb tia_vcm tia_ctrl tia_alc tia_any tia_disable
NETLIST := build/netlist
XSCHEM := xschem -q -x --rcfile xschem/xschemrc
PYTHON ?= python3

CORNER ?= tt
TEMP ?= 27
RANGE ?= hi
VDD ?= 0.6
VDD_LOGIC ?= 1.8

# OTA=extracted runs tia and wake on the OTA that make ota-layout extracted
OTA ?= schematic
OTA_NETLIST := build/layout/netlist
ifeq ($(OTA),extracted)
export NETLIST_DIR := $(OTA_NETLIST)
endif

# post scripts, as signoff/tia.toml runs them
POST_BW = $(PYTHON) tia/post_bw.py ac.dat
POST_PM = $(PYTHON) tia/post_pm.py --tian loop.dat
POST_SETTLE = $(PYTHON) tia/post_settle.py wake.dat --t-end 80u
POST_NOISE = $(PYTHON) tia/post_noise.py in_rms_na=noise.dat out_rms_uv=noise_out.dat

.DELETE_ON_ERROR:
.PHONY: all netlist netlist-drawn schematic-compare schematic-png symbols cosim tia wake hold plots plot-dac crossings test check-args ota-layout ota-gds model ppg clean seq-bench seq-reset flow seq4-bench seq4-reset flow4

all: netlist cosim

# leaf netlists from xschem, as subcircuits
netlist: $(LEAVES:%=$(NETLIST)/%.spice)

$(NETLIST)/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p $(NETLIST) $(HOME)/.xschem
	$(XSCHEM) -n -s --tcl 'set top_is_subckt 1; set undo_type memory' -o $(NETLIST) -N $*.spice $<
	@test -s $@ || { echo "xschem wrote no netlist for $*" >&2; exit 1; }

# the same netlists without the estimated wire loads, as a drawn block is compared
netlist-drawn: $(LEAVES:%=$(NETLIST)/drawn/%.spice)

$(NETLIST)/drawn/%.spice: $(NETLIST)/%.spice
	@mkdir -p $(NETLIST)/drawn
	grep -v '^Cw_' $< > $@

# leaf netlists of commit REF against the working tree, device by device
schematic-compare:
	@test -n "$(REF)" || { echo "usage: make schematic-compare REF=<commit>" >&2; exit 2; }
	$(PYTHON) tools/compare_netlists.py --ref $(REF) --netgen $(if $(VERBOSE),--verbose)

# OTA sheet for the datasheet. xschem prints a PNG only on an X display, so it gets one from xvfb-run.
schematic-png: doc/img/ota_schematic.png

doc/img/ota_schematic.png: xschem/tia_ota.sch xschem/tia_ota.sym xschem/xschemrc
	@mkdir -p $(HOME)/.xschem
	rm -f $@
	xvfb-run -a -s "-screen 0 2600x1400x24" xschem --rcfile xschem/xschemrc -q \
	  --tcl 'set undo_type memory; set dark_colorscheme 0' \
	  --command "xschem zoom_full; xschem print png $(abspath $@) 2200 1000; xschem exit closewindow force" $<
	@test -s $@ || { echo "xschem printed no PNG of tia_ota" >&2; exit 1; }

# sequencer libraries for d_cosim, from the RTL through Verilator
cosim: build/cosim/tia_wake_seq_cosim.so build/cosim/tia4_seq_cosim.so

build/cosim/tia_wake_seq_cosim.so: rtl/tia_wake_seq.sv rtl/tia_wake_seq_cosim.sv rtl/build_cosim.sh
	rtl/build_cosim.sh . tia_wake_seq

build/cosim/tia4_seq_cosim.so: rtl/tia4_seq.sv rtl/tia4_seq_cosim.sv rtl/tia_wake_seq.sv rtl/build_cosim.sh
	rtl/build_cosim.sh . tia4_seq

# symbols are committed; this remakes them after a pin change
symbols:
	@mkdir -p $(HOME)/.xschem
	for c in $(LEAVES); do \
	  rm -f xschem/$$c.sym; \
	  $(XSCHEM) --tcl 'set undo_type memory' --command "xschem load xschem/$$c.sch; xschem make_symbol; xschem exit closewindow force" || exit 1; \
	done

# user targets: one range of the front end at a kit corner, and the wake-up in both ranges
check-args:
	@case "$(CORNER)" in tt|ss|ff|sf|fs) ;; *) echo "CORNER must be tt, ss, ff, sf or fs, not '$(CORNER)'" >&2; exit 2;; esac
	@case "$(RANGE)" in hi|lo) ;; *) echo "RANGE must be hi or lo, not '$(RANGE)'" >&2; exit 2;; esac
	@[[ "$(TEMP)" =~ ^-?[0-9]+([.][0-9]+)?$$ ]] && awk -v t="$(TEMP)" 'BEGIN{exit !(t >= 0 && t <= 70)}' \
	  || { echo "TEMP must be a number from 0 to 70 (C), not '$(TEMP)'" >&2; exit 2; }
	@[[ "$(VDD_LOGIC)" =~ ^[0-9]+([.][0-9]+)?$$ ]] && awk -v v="$(VDD_LOGIC)" 'BEGIN{exit !(v >= 1.6 && v <= 1.95)}' \
	  || { echo "VDD_LOGIC must be a number from 1.6 to 1.95 (V), not '$(VDD_LOGIC)'" >&2; exit 2; }
	@[[ "$(VDD)" =~ ^[0-9]+([.][0-9]+)?$$ ]] && awk -v v="$(VDD)" 'BEGIN{exit !(v >= 0.55 && v <= 0.65)}' \
	  || { echo "VDD must be a number from 0.55 to 0.65 (V), not '$(VDD)'" >&2; exit 2; }

tia: check-args netlist
	POST="$(POST_BW)" tia/rundeck benches/ac_$(RANGE).sp $(CORNER) $(TEMP) $(VDD) $(VDD_LOGIC)
	POST="$(POST_PM)" tia/rundeck benches/loop_$(RANGE).sp $(CORNER) $(TEMP) $(VDD) $(VDD_LOGIC)
	POST="$(POST_NOISE)" tia/rundeck benches/noise_$(RANGE).sp $(CORNER) $(TEMP) $(VDD) $(VDD_LOGIC)

wake: check-args netlist cosim
	POST="$(POST_SETTLE)" tia/rundeck benches/wake_hi.sp $(CORNER) $(TEMP) $(VDD) $(VDD_LOGIC)
	POST="$(POST_SETTLE)" tia/rundeck benches/wake_lo.sp $(CORNER) $(TEMP) $(VDD) $(VDD_LOGIC)

# one enable held for 100 s, too long for CI
hold: check-args netlist
	tia/rundeck benches/long/hold_100s.sp $(CORNER) $(TEMP) $(VDD) $(VDD_LOGIC)

# datasheet plots from runs of the whole front end with the extracted OTA, JOBS at once
plots: netlist cosim
	$(PYTHON) doc/plots.py --jobs $(or $(JOBS),4)
	$(PYTHON_EXE) layout/plot.py build/layout/tia_ota.gds doc/img/ota_layout.png

# the DAC's transfer and DNL at the five corners, alone
plot-dac: netlist
	$(PYTHON) doc/plots.py --dac --jobs $(or $(JOBS),4)

# block benches at the corner crossings, JOBS runs at once (default 4), table in doc/crossings.rst
crossings: netlist cosim
	$(PYTHON) tools/crossings.py --jobs $(or $(JOBS),4) --output doc/crossings.rst

# drawn OTA: Magic draws it, signoff judges it, and its extraction joins a copy of the leaves
ota-layout: netlist netlist-drawn ota-gds
	signoff run signoff/ota.toml
	signoff extract signoff/ota.toml tia_ota
	mkdir -p $(OTA_NETLIST)
	for c in $(filter-out tia_ota,$(LEAVES)); do ln -sfn ../../netlist/$$c.spice $(OTA_NETLIST)/$$c.spice; done
	rm -f $(OTA_NETLIST)/tia_ota.spice
	cp build/extracted/tia_ota.spice $(OTA_NETLIST)/tia_ota.spice

# the drawing alone
ota-gds:
	rm -rf build/layout && mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/tia_ota.tcl

# model fitted from block runs at one corner, then a 10 s PPG record played through it
MODEL_NETLIST := $(if $(filter extracted,$(OTA)),$(OTA_NETLIST),$(NETLIST))

model: check-args netlist
	@[ "$(OTA)" != extracted ] || [ -f $(OTA_NETLIST)/tia_ota.spice ] \
	  || { echo "make model OTA=extracted: no extracted OTA, run make ota-layout first" >&2; exit 2; }
	$(PYTHON) tia/model_bench.py --fit-only build/model --process $(CORNER) --temp $(TEMP) \
	  --vdd $(VDD) --vdd-logic $(VDD_LOGIC) --netlist-dir $(MODEL_NETLIST)

ppg:
	@[ -f build/model/params.json ] || { echo "make ppg: no build/model/params.json, run make model first" >&2; exit 2; }
	$(PYTHON) tia/ppg.py build/model/params.json --png build/ppg/ppg.png

# sequencer logic: the self-checking bench, the reset test and the stock flow on sky130hd
seq-bench:
	rtl/tb/run.sh seq_bench

seq-reset:
	rtl/tb/run.sh seq_reset

flow:
	flow/run.sh

# the same for tia4_seq
seq4-bench:
	rtl/tb/run.sh seq4_bench

seq4-reset:
	rtl/tb/run.sh seq4_reset

flow4:
	flow/run.sh tia4_seq

test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
