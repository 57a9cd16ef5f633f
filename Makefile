# Oshtap build, benches and sign-off

PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG := signoff/oshtap.toml
CORE := signoff/oshtap_core.toml
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

LEAVES := oshtap_bgr oshtap_clamp oshtap_filter oshtap_gain oshtap_ladder oshtap_buffer
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
CTRL := build/ctrl/oshtap_ctrl.spice

CORNER ?= tt
CODE ?= 7
SEEDS ?= 20
VDD ?=
TEMP ?=
AT := code=$(CODE)
TB_AT := --at code=$(CODE) $(if $(VDD),--at vdd=$(VDD)) $(if $(TEMP),--at temp=$(TEMP))

.PHONY: all netlists schematic-plots tb mc psrr ripple noise crossings codestep-corners wake-corners test pytest signoff pending clean \
	layout drc lvs pex model sweep datasheet record-mc

all: netlists

netlists: $(NETLISTS) $(CTRL)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) -o build/xschem -N $*.spice $<
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

# pictures of the leaf schematics for the documents, committed
SCHEMATIC_PLOTS := $(LEAVES:%=doc/plots/schematics/%.png)
PLOT_SIZE := 1800 1000
doc/plots/schematics/oshtap_bgr.png: PLOT_SIZE := 3200 1600
doc/plots/schematics/oshtap_clamp.png: PLOT_SIZE := 2200 1500
doc/plots/schematics/oshtap_ladder.png: PLOT_SIZE := 1200 1800

schematic-plots: $(SCHEMATIC_PLOTS)

# xschem draws only into a window, so a virtual display stands in for one
doc/plots/schematics/%.png: xschem/%.sch
	@mkdir -p build/plots doc/plots/schematics $(HOME)/.xschem
	rm -f build/plots/$*.png
	xvfb-run -a -s '-screen 0 3200x2000x24' xschem -q --tcl 'set dark_colorscheme 0; set undo_type memory' \
		--rcfile $(XSCHEMRC) --command 'xschem print png $(CURDIR)/build/plots/$*.png $(PLOT_SIZE); exit' \
		$< > build/plots/$*.log 2>&1
	@test -s build/plots/$*.png || { echo "xschem drew no picture for $*"; exit 1; }
	magick build/plots/$*.png -trim -bordercolor white -border 10 +repage -colors 64 PNG8:$@

# The analog benches simulate the logic as the stock flow routed it, with its buffers and tie cells.
FLOW_SOURCES := rtl/oshtap_ctrl.sv flow/config.mk flow/oshtap_ctrl.sdc flow/report.tcl flow/run.sh \
	scripts/ctrl_netlist.py oshtap/flow.py

$(CTRL): $(FLOW_SOURCES)
	bash flow/run.sh build/flow
	@mkdir -p build/ctrl
	cp build/flow/oshtap_ctrl.spice $@

# benches, one at a time
tb: netlists
	@rm -rf build/tb
	signoff sim $(CONFIG) tb --corner $(CORNER) $(TB_AT) --schematic --out build/tb
	$(PYTHON) -m oshtap.tbtable build/tb/spec/tb

mc: netlists layout
	signoff sim $(CONFIG) mc --corner tt --samples $(SEEDS) --out build/mc
	$(PYTHON) -m oshtap.spread build/mc/spec/mc vref_code7 vbg_code7 split_code7_mv vref_code0

psrr: netlists layout
	signoff sim $(CONFIG) psrr --corner $(CORNER) --at code=$(CODE) --out build/psrr
	$(PYTHON) -m oshtap.plots psrr build/psrr/spec/psrr doc/plots/psrr_$(CORNER)_code$(CODE).png

ripple: netlists layout
	signoff sim $(CONFIG) ripple --corner $(CORNER) --samples $(SEEDS) --out build/ripple

# output noise in each held phase, an estimate from .noise (see the datasheet)
noise: netlists layout
	signoff sim $(CONFIG) noise --corner $(CORNER) --at code=$(CODE) --out build/noise

# The modes' corner runs, too long for CI, which runs each mode at tt: the code step at ss and ff
# (at most 5 us), recorded for the datasheet.
codestep-corners: netlists layout
	signoff sim $(CONFIG) codestep --corner ss,ff -j 2 --out build/codestep_corners
	@mkdir -p doc/records
	$(PYTHON) -m oshtap.record build/codestep_corners/spec/codestep doc/records/codestep_corners.md \
		--title "Code step at ss and ff" \
		"Run \`codestep-$(COMMIT)\`: the codestep bench at ss and ff, extracted core, code 0 to 7 and back (us, and mV for the jump as the step window closes)." \
		t_settle_up_us t_settle_down_us t_settle_us jump_mv

# the wake-up from en at every corner and both temperature ends, recorded (CI runs it at tt, 27 C)
wake-corners: netlists layout
	signoff sim $(CONFIG) wake --corner tt,ss,ff --at temp=-40,125 -j 3 --out build/wake_corners
	@mkdir -p doc/records
	$(PYTHON) -m oshtap.record build/wake_corners/spec/wake doc/records/wake_corners.md \
		--title "Wake-up at every corner" \
		"Run \`wake-$(COMMIT)\`: the wake bench at tt, ss and ff, each at -40 and 125 C, drawn leaves extracted, code 7 (us from en's rise until VREF stays within 0.5 %, and the quick start's clock periods)." \
		t_settle_us quick_start_periods

# every process corner and both passive corners at both ends of supply and temperature, once,
# on the schematic, since tb probes devices by their schematic names
CROSSING_CORNERS := tt,ss,ff,sf,fs,ss_passives_low,ff_passives_high
CROSSING_JOBS ?= 6

# A missed row still writes the table, which records misses too, and then fails the target.
crossings: netlists
	status=0; \
	signoff sim crossings/crossings.toml tb psrr loop taps --corner $(CROSSING_CORNERS) \
		--at vdd=1.62,1.98 --at temp=-40,125 -j $(CROSSING_JOBS) --schematic --out build/crossings || status=1; \
	signoff sim crossings/crossings.toml startup --corner ss_passives_low,ff_passives_high \
		-j $(CROSSING_JOBS) --schematic --out build/crossings_startup || status=1; \
	test -s build/crossings/spec/table.md && test -s build/crossings_startup/spec/table.md || exit 1; \
	{ echo "<!-- Generated by make crossings from signoff's tables; do not edit -->"; \
	  echo; echo "# Crossings"; echo; echo "## tb, psrr, loop and taps"; echo; cat build/crossings/spec/table.md; \
	  echo; echo "## startup"; echo; cat build/crossings_startup/spec/table.md; } > doc/crossings_table.md; \
	exit $$status

# what CI runs
test: netlists pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

# The whole circuit's longest transients (start-up, the slow ramp, the running chopper) come after
# the 60 ripple runs in the rows' order. Two jobs more than cores start the running chopper about
# 4 minutes sooner, but slow every run, so CI did not get steadily shorter (runs ci-9e76105 with 8
# jobs, ci-ea177f4 and ci-9a21fe0 with 10: 1904, 1938 and 1517 s).
SIGNOFF_JOBS ?= $(shell echo $$(( $$(nproc) + 2 )))

SKEW := signoff/oshtap_skew.toml

signoff: netlists layout
	signoff run $(CORE)
	signoff run $(SKEW) -j $(SIGNOFF_JOBS)
	signoff run $(CONFIG) -j $(SIGNOFF_JOBS)

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# drawn leaves, checked by signoff
layout: build/layout/oshtap_bgr.gds build/layout/oshtap_clamp.gds build/layout/oshtap_filter.gds \
	build/layout/oshtap_gain.gds build/layout/oshtap_ladder.gds build/layout/oshtap_buffer.gds

build/layout/oshtap_bgr.gds: layout/oshtap_bgr.tcl
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/oshtap_bgr.tcl > build/layout/oshtap_bgr.log 2>&1 < /dev/null
	@test -s $@ || { grep -i error build/layout/oshtap_bgr.log; exit 1; }

build/layout/oshtap_clamp.gds: layout/oshtap_clamp.tcl
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/oshtap_clamp.tcl > build/layout/oshtap_clamp.log 2>&1 < /dev/null
	@test -s $@ || { grep -i error build/layout/oshtap_clamp.log; exit 1; }

build/layout/oshtap_filter.gds: layout/oshtap_filter.tcl
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/oshtap_filter.tcl > build/layout/oshtap_filter.log 2>&1 < /dev/null
	@test -s $@ || { grep -i error build/layout/oshtap_filter.log; exit 1; }

build/layout/oshtap_gain.gds: layout/oshtap_gain.tcl
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/oshtap_gain.tcl > build/layout/oshtap_gain.log 2>&1 < /dev/null
	@test -s $@ || { grep -i error build/layout/oshtap_gain.log; exit 1; }

build/layout/oshtap_ladder.gds: layout/oshtap_ladder.tcl
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/oshtap_ladder.tcl > build/layout/oshtap_ladder.log 2>&1 < /dev/null
	@test -s $@ || { grep -i error build/layout/oshtap_ladder.log; exit 1; }

build/layout/oshtap_buffer.gds: layout/oshtap_buffer.tcl
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/oshtap_buffer.tcl > build/layout/oshtap_buffer.log 2>&1 < /dev/null
	@test -s $@ || { grep -i error build/layout/oshtap_buffer.log; exit 1; }

drc: layout
	signoff run $(CORE) --only drc

lvs: layout netlists
	signoff run $(CORE) --only lvs

pex: layout netlists
	signoff extract $(CORE) oshtap_bgr oshtap_clamp oshtap_filter oshtap_gain oshtap_ladder oshtap_buffer

# the model's fit and its comparison with the whole chip, core extracted
model: netlists layout
	signoff sim $(CONFIG) model --corner $(CORNER) --out build/model
	$(PYTHON) -m oshtap.plots model build/model/spec/model doc/plots/model_$(CORNER).png

# every code over temperature and supply through the model of make model, recorded for the datasheet
sweep: model
	@mkdir -p doc/records
	$(PYTHON) -m oshtap.sweep build/model/spec/model/$(CORNER) build/sweep \
		--record doc/records/model_sweep.md model-$(CORNER)-$(COMMIT)

# the datasheet, from the last sign-off's tables and runs; a clone without them runs the sign-off first
COMMIT := $(shell git rev-parse --short HEAD 2>/dev/null || echo unknown)
RUN ?= signoff-$(COMMIT)
SIGNOFF_VALUES := build/signoff/oshtap/spec/values.csv

$(SIGNOFF_VALUES):
	$(MAKE) signoff

datasheet: $(SIGNOFF_VALUES) noise
	$(PYTHON) -m oshtap.datasheet --run $(RUN) --noise-run noise-$(COMMIT)

# a mismatch run too long for CI, recorded for the datasheet (make record-mc SEEDS=100)
JOBS ?= 4
record-mc: netlists layout
	signoff sim $(CONFIG) mc --corner tt --samples $(SEEDS) -j $(JOBS) --out build/mc_record
	@mkdir -p doc/records
	$(PYTHON) -m oshtap.spread build/mc_record/spec/mc vref_code7 vref_code0 vbg_code7 \
		--record doc/records/mismatch.md mc$(SEEDS)-$(COMMIT)

clean:
	rm -rf build
