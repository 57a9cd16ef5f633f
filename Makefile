# Oshtap build, benches and sign-off

PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CONFIG := signoff/oshtap.toml
CORE := signoff/oshtap_core.toml
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

LEAVES := oshtap_bgr oshtap_clamp oshtap_filter oshtap_gain oshtap_ladder oshtap_buffer
SCHEMATICS := $(LEAVES:%=xschem/%.sch)
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
CTRL := build/ctrl/oshtap_ctrl.spice

CORNER ?= tt
CODE ?= 7
SEEDS ?= 20
VDD ?=
TEMP ?=
AT := code=$(CODE)
TB_AT := --at code=$(CODE) $(if $(VDD),--at vdd=$(VDD)) $(if $(TEMP),--at temp=$(TEMP))

.PHONY: all netlists schematics tb mc psrr ripple test pytest signoff pending clean \
	layout drc lvs pex model datasheet

all: netlists

netlists: $(NETLISTS) $(CTRL)

# schematics are typed out from the device lists in cells/ and committed
schematics: $(SCHEMATICS)

xschem/%.sch: cells/%.spice scripts/schematic.py
	$(PYTHON) scripts/schematic.py $< $@

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) -o build/xschem -N $*.spice $<
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

build/ctrl/oshtap_ctrl.json: rtl/oshtap_ctrl.sv rtl/oshtap_ctrl.ys
	@mkdir -p build/ctrl
	TMPDIR=/tmp yosys -q -s rtl/oshtap_ctrl.ys -p 'write_json $@' > build/ctrl/yosys.log

$(CTRL): build/ctrl/oshtap_ctrl.json scripts/ctrl_netlist.py
	$(PYTHON) scripts/ctrl_netlist.py $< $@

# benches, one at a time
tb: netlists
	signoff sim $(CONFIG) tb --corner $(CORNER) $(TB_AT) --schematic

mc: netlists
	signoff sim $(CONFIG) mc --corner tt --samples $(SEEDS) --out build/mc
	$(PYTHON) -m oshtap.spread build/mc/spec/mc vref_code7 vbg_code7 split_code7_mv vref_code0

psrr: netlists
	signoff sim $(CONFIG) psrr --corner $(CORNER) --at code=$(CODE) --out build/psrr
	$(PYTHON) -m oshtap.plots psrr build/psrr/spec/psrr doc/plots/psrr_$(CORNER)_code$(CODE).png

ripple: netlists
	signoff sim $(CONFIG) ripple --corner $(CORNER) --samples $(SEEDS) --out build/ripple

# what CI runs
test: netlists pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff: netlists
	signoff run $(CONFIG)

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# drawn core, checked by signoff
layout: build/layout/oshtap_bgr.gds

build/layout/oshtap_bgr.gds: layout/oshtap_bgr.tcl cells/oshtap_bgr.spice
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/oshtap_bgr.tcl > build/layout/oshtap_bgr.log 2>&1 < /dev/null
	@test -s $@ || { grep -i error build/layout/oshtap_bgr.log; exit 1; }

drc: layout
	signoff run $(CORE) --only drc

lvs: layout netlists
	signoff run $(CORE) --only lvs

pex: layout netlists
	signoff extract $(CORE) oshtap_bgr

model datasheet:
	@echo "make $@: not built yet (see signoff/pending)"; exit 1

clean:
	rm -rf build
