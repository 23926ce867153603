# lacmix: the interface. On a fresh machine: `make typ`, then `make test`.
SHELL := /bin/bash
PYTHON ?= python3
SIGNOFF ?= signoff
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := lacmix_gm lacmix_quad lacmix_ifload lacmix_ota lacmix_bias
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIG := signoff/lacmix.toml
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
# The drawn core: each cell is drawn by layout/lacmix_core.tcl with its own
# layout/CELL.tcl, and has its own configuration signoff/CELL.toml (kind analog).
DRAWN := lacmix_gm lacmix_quad lacmix_ota
GDS := $(DRAWN:%=build/layout/%.gds)
EXTRACTED := $(DRAWN:%=build/extracted/%.merged.spice)
ROWS := gain compression s11 wakeup cmloop power pdcurrent fold_tank bias_startup bias_wake bias_ramp
# The Verilog-A model, compiled for the generic x86-64 target (never the host's own CPU).
OSDI := build/model/lacmix.osdi

.PHONY: all netlist gds extracted typ corners mc test pytest signoff layout model datasheet clean
all: typ

netlist: $(NETLISTS)

# xschem exits 1 with no netlist where HOME has no .xschem folder: make it first.
build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/netlist $< >/dev/null
	@test -s $@ || { echo "xschem wrote no netlist for $<" >&2; exit 1; }

# The whole mixer on transistors at tt, RF 2.454 GHz, LO 2.450 GHz.
# Two calls: the .ac benches take no f_RF.
typ: netlist extracted $(OSDI)
	$(SIGNOFF) sim $(CONFIG) gain compression power --corner tt --at frf=2.454e9
	$(SIGNOFF) sim $(CONFIG) s11 cmloop --corner tt

# Every row's bench at every corner of its row (the offset's mismatch is `make mc`).
corners: netlist extracted $(OSDI)
	$(SIGNOFF) sim $(CONFIG) $(ROWS) --samples 0

# The offset row: 40 fixed-seed mismatch samples at ss_cold.
mc: netlist extracted $(OSDI)
	$(SIGNOFF) sim $(CONFIG) offset

pytest:
	$(PYTHON) -m pytest -q tests

signoff: netlist extracted $(OSDI)
	$(SIGNOFF) run $(CONFIG)

test: pytest layout signoff
	@echo "--- signoff/pending: what is not signed off yet ---"
	@cat signoff/pending

# Magic draws each cell of the core into build/layout/CELL.gds (never committed).
gds: $(GDS)

build/layout/%.gds: layout/%.tcl layout/lacmix_core.tcl
	@mkdir -p build/layout
	cd build/layout && LACMIX_CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/lacmix_core.tcl > $*.magic.log 2>&1
	@test -s $@ || { echo "magic wrote no GDS for $* (build/layout/$*.magic.log)" >&2; exit 1; }

# signoff's extraction of each drawn cell (capacitance only), with its MOS fingers joined
# into one device each for the macro's simulations (lacmix.merge; design notes, simulation cost).
extracted: $(EXTRACTED)

build/extracted/%.merged.spice: build/layout/%.gds build/netlist/%.spice lacmix/merge.py
	$(SIGNOFF) extract signoff/$*.toml $*
	$(PYTHON) -m lacmix.merge build/extracted/$*.spice $@

# The drawn cells, then each one's own configuration: DRC, LVS, extraction and its block row.
layout: netlist gds
	@for c in $(DRAWN); do $(SIGNOFF) run signoff/$$c.toml || exit 1; done

$(OSDI): model/lacmix.va
	@mkdir -p build/model
	openvaf --target_cpu generic -o $@ $<

# The model bench at every corner: block runs, the fit, the transistors' gain and the model's
# (model/fit.py). Each corner's parameters land in its run folder (fit.json, lacmix_CORNER.model).
model: netlist extracted $(OSDI)
	$(SIGNOFF) sim $(CONFIG) model

# The datasheet: doc/datasheet.md and doc/ds_*.png, written by lacmix.datasheet from the values
# the runs wrote. It reads the sign-off run (build/signoff/lacmix, made by `make signoff` or
# `make test`; run here when it is missing) and these recorded runs at tt, each in its own folder
# of build/datasheet/: the transistors' power sweep for P1dB (review DR3), more f_RF points over
# the band, the two-tone and its one-tone numerical floor at the step cap TWOTONE_STEP (at 10 ps the
# products stand 78.6 dB over that floor; 5 and 2 ps moved IIP3 by 0.11 dB at most), and the
# model bench at tt with its power and band sweeps (--at sweep=1).
DS := build/datasheet
TWOTONE_STEP ?= 10p
DS_RUNS := $(DS)/psweep.done $(DS)/band.done $(DS)/twotone_$(TWOTONE_STEP).done $(DS)/floor_$(TWOTONE_STEP).done $(DS)/model.done

datasheet: $(DS_RUNS) | build/signoff/lacmix/report.json
	$(PYTHON) -m lacmix.datasheet --signoff build/signoff/lacmix --datasheet $(DS) --out doc

build/signoff/lacmix/report.json: | netlist extracted $(OSDI)
	$(SIGNOFF) run $(CONFIG)

$(DS)/psweep.done: | netlist extracted $(OSDI)
	$(SIGNOFF) sim $(CONFIG) gain --corner tt --at frf=2.454e9 --at prf=-40,-30,-20,-14,-10,-8,-6,-4,-2,0 --out $(DS)/psweep
	$(PYTHON) -m lacmix.twotone --p1db $(DS)/psweep
	@touch $@

$(DS)/band.done: | netlist extracted $(OSDI)
	$(SIGNOFF) sim $(CONFIG) gain --corner tt --at frf=2.42e9,2.44e9,2.46e9 --out $(DS)/band
	@touch $@

$(DS)/twotone_%.done: | netlist extracted $(OSDI)
	$(SIGNOFF) sim $(CONFIG) twotone --corner tt --at tmax=$* --out $(DS)/twotone_$*
	@touch $@

$(DS)/floor_%.done: $(DS)/twotone_%.done | netlist extracted $(OSDI)
	$(SIGNOFF) sim $(CONFIG) twotone --corner tt --at tmax=$* --at tone2=0 --out $(DS)/floor_$*
	$(PYTHON) -m lacmix.twotone $(DS)/twotone_$*/spec/twotone/tt_tmax_$* $(DS)/floor_$*/spec/twotone/tt_tmax_$*_tone2_0.0
	@touch $@

$(DS)/model.done: | netlist extracted $(OSDI)
	$(SIGNOFF) sim $(CONFIG) model --corner tt --at sweep=1 --out $(DS)/model
	@touch $@

# The corners' crossings (crossings/lacmix_crossings.toml), run once outside CI: the blocks' short
# benches, the macro's .ac benches and the gain at 2.454 GHz at each crossing, one signoff sim call
# a group into build/crossings/GROUP with its exit status in GROUP.rc; then lacmix.crossings prints
# the table (build/crossings/table.md) and fails where a run failed or printed no figure.
# SIGNOFF_JOBS=N limits the cores; left empty, signoff takes them all.
.PHONY: crossings
CROSS := build/crossings
SIGNOFF_JOBS ?=
CROSSINGS = $(shell $(PYTHON) -m lacmix.crossings --corners)
cross_sim = set -o pipefail; $(SIGNOFF) sim crossings/lacmix_crossings.toml $(2) --corner $(CROSSINGS) \
	$(if $(SIGNOFF_JOBS),-j $(SIGNOFF_JOBS)) --out $(CROSS)/$(1) 2>&1 | tee $(CROSS)/$(1).log; echo $$? > $(CROSS)/$(1).rc

crossings: netlist extracted $(OSDI)
	@test -n "$(CROSSINGS)" || { echo "no crossings read from crossings/lacmix_crossings.toml" >&2; exit 1; }
	rm -rf $(CROSS) && mkdir -p $(CROSS)
	$(call cross_sim,blocks,gmcell_op quadcell_op quad_cmloop ota_gm bias_startup bias_wake bias_ramp)
	$(call cross_sim,macro,fold_tank s11 cmloop)
	$(call cross_sim,gain,gain --at frf=2.454e9)
	set -o pipefail; $(PYTHON) -m lacmix.crossings $(CROSS) | tee $(CROSS)/table.md

clean:
	rm -rf build
