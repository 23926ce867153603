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
typ: netlist extracted
	$(SIGNOFF) sim $(CONFIG) gain compression power --corner tt --at frf=2.454e9
	$(SIGNOFF) sim $(CONFIG) s11 cmloop --corner tt

# Every row's bench at every corner of its row (the offset's mismatch is `make mc`).
corners: netlist extracted
	$(SIGNOFF) sim $(CONFIG) $(ROWS) --samples 0

# The offset row: 40 fixed-seed mismatch samples at ss_cold.
mc: netlist extracted
	$(SIGNOFF) sim $(CONFIG) offset

pytest:
	$(PYTHON) -m pytest -q tests

signoff: netlist extracted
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

model:
	@echo "make model: not built yet (pending: lacmix:spec:model_agreement, the Verilog-A model does not exist)" >&2; exit 1

datasheet:
	@echo "make datasheet: not built yet (pending: datasheet)" >&2; exit 1

clean:
	rm -rf build
