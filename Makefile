# halswing: build, benches and sign-off. `make help` lists the targets.
# Every target runs with the project's own Python: a virtual environment in .venv made from requirements.txt
# (the first `make` makes it), first on PATH, so that the benches' `python3` is that one too.
SHELL := /bin/bash
VENV := .venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
PYTHON := $(CURDIR)/$(VENV)/bin/python3
BASE_PYTHON ?= python3
CELLS := tx_mux4 tx_pulse tx_drive tx_keeper tx_rstring rx_amp rx_restore rx_saff rx_div2 rx_demux2 rx_clkbuf rx_databuf
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIG := signoff/halswing.toml
BENCH ?= lane
CORNER ?= tt
# The block benches (signoff/halswing.toml, "Block benches"): the figures in the leaves' texts.
BLOCK_BENCHES_TXMUX := block_tx_mux4 block_tx_mux4_replica block_tx_rstring
BLOCK_BENCHES_TXDRV := block_tx_pulse block_tx_drive block_tx_keeper
BLOCK_BENCHES_RXAMP := block_rx_amp block_rx_bias block_rx_frontend block_rx_sizes block_rx_restore
BLOCK_BENCHES_RXSAFF := block_rx_saff block_rx_clkbuf block_rx_databuf block_rx_spine
BLOCK_BENCHES_RXDIV := block_rx_div2 block_rx_demux2
BLOCK_BENCHES := $(BLOCK_BENCHES_TXMUX) $(BLOCK_BENCHES_TXDRV) $(BLOCK_BENCHES_RXAMP) $(BLOCK_BENCHES_RXSAFF) $(BLOCK_BENCHES_RXDIV)

.PHONY: help all venv netlists channel kit test bench blocks lane model signoff release pending clean eye starts fits datasheet flow flow-setup layout-png scan-iref scan-iref-model scan-iref-table range-ends range-ends-table

help:
	@echo "make venv            the project's Python in .venv, from requirements.txt (every target makes it first)"
	@echo "make netlists        netlist the twelve xschem leaves into build/netlist/"
	@echo "make channel         fit the channel model to its RC ladder: build/channel/channel.spice"
	@echo "make kit             the kit inverters the benches drive with: build/kit/kit_cells.spice"
	@echo "make all             everything above"
	@echo "make test            the project's tests (pytest)"
	@echo "make bench BENCH=b CORNER=c   one bench at one corner through signoff sim (default lane at tt)"
	@echo "make blocks CORNER=c the block benches behind the leaves' figures, each through signoff sim at corner c"
	@echo "make lane            the transistor lane at tt (signoff sim ... lane --corner tt)"
	@echo "make model           the model at tt (signoff sim ... model --corner tt)"
	@echo "make eye             the lane at tt, then docs/eye_tt.png from its run"
	@echo "make starts          every bench's operating points at tt, ss, ff x vdd 0.665/0.735 x 0/100 C x wire_scale 1/2"
	@echo "make fits            the block simulations' fits alone at the same 24 places (FITS_CORNERS, FITS_AT, FITS_JOBS)"
	@echo "make flow            the logic through the kit's stock OpenROAD flow alone (scripts/flow.sh): build/flow"
	@echo "make flow-setup      the flow's set-up alone: synthesis, floorplan, first global placement (build/flow-setup)"
	@echo "make layout-png      docs/layout.png from make flow's routed GDS, or LAYOUT_GDS=... LAYOUT_RUN=\"which run\" (KLayout)"
	@echo "make signoff         the whole sign-off: signoff run $(CONFIG)"
	@echo "make release         the release check: signoff run --release $(CONFIG) (nothing may stand open)"
	@echo "make datasheet RUN=build/signoff/halswing RUNNAME=\"which run, commit, date\""
	@echo "                     docs/datasheet.md, its plots and README.md's table of results from that run's folder"
	@echo "make scan-iref       the margin scan against the receiver's current (not part of CI: ten lane runs, about an"
	@echo "                     hour): bench lane at tt and at ss with doubled wires at iref x SCAN_SCALES (1 0.5 0.25"
	@echo "                     0.35 0.75), SCAN_JOBS (3) at once, in build/scan/; then docs/scan_iref.md and .png"
	@echo "make scan-iref-model SCAN_MODEL_SCALE=S   bench model at ss at iref x S, in build/scan/model_ss_S"
	@echo "make scan-iref-table docs/scan_iref.md and docs/scan_iref.png alone, from the runs in build/scan/"
	@echo "make range-ends      the range's other ends (not part of CI: four lane runs): bench lane at tt"
	@echo "                     with the chiplets' supplies at 0.735/0.665 V and 0.665/0.735 V, at ss with the line's R"
	@echo "                     and C at -15 % and at ff at +15 %, RANGE_JOBS (2) at once, in build/range/; then"
	@echo "                     docs/range_ends.md"
	@echo "make range-ends-table docs/range_ends.md alone, from the runs in build/range/ (RANGE_FLAGS=--allow-not-run)"
	@echo "make pending         print signoff/pending"
	@echo "make clean           remove build/ (the venv stays; rm -rf .venv removes it)"

all: venv netlists channel kit

venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	$(BASE_PYTHON) -m venv $(VENV)
	$(VENV)/bin/python3 -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

netlists: $(NETLISTS)

# Each leaf's schematic is blocks/<cell>/<cell>.sch: the stem twice, so its prerequisite is expanded a second time.
.SECONDEXPANSION:
build/netlist/%.spice: blocks/$$*/$$*.sch xschem/xschemrc xschem/symbols/nfet.sym xschem/symbols/pfet.sym scripts/netlist.sh
	scripts/netlist.sh build/netlist $<

channel: build/channel/channel.spice

build/channel/channel.spice: scripts/make_channel.py halswing/channel.py | venv
	$(PYTHON) scripts/make_channel.py $@

kit: build/kit/kit_cells.spice

build/kit/kit_cells.spice: scripts/kitcells.py halswing/sim/kit.py | venv
	$(PYTHON) scripts/kitcells.py $@ INVx1_ASAP7_75t_R INVx2_ASAP7_75t_R INVx4_ASAP7_75t_R INVx8_ASAP7_75t_R

test: all
	$(PYTHON) -m pytest -q tests

bench: all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

blocks: all
	@test -n "$(strip $(BLOCK_BENCHES))" || { echo "make blocks: no block bench is listed" >&2; exit 1; }
	set -e; for b in $(BLOCK_BENCHES); do signoff sim $(CONFIG) $$b --corner $(CORNER) --out build/signoff/$$b-$(CORNER); done

lane: all
	signoff sim $(CONFIG) lane --corner tt

model: all
	signoff sim $(CONFIG) model --corner tt

eye: lane
	cp build/signoff/halswing.sim.lane/spec/lane/tt/eye.png docs/eye_tt.png

# Bench starts (benches/starts.py) at the 24 places, three at once; any place where an op fails fails the target.
STARTS_AT := --at vdd=0.665,0.735 --at temp=0,100 --at wire_scale=1,2
starts: all
	fail=0; for c in tt ss ff; do signoff sim $(CONFIG) starts --corner $$c $(STARTS_AT) -j 3 --out build/signoff/starts-$$c || fail=1; done; exit $$fail

# Bench fits (benches/link.py fits: the block simulations and every fit the model takes from them, checked) at the 24
# places, FITS_JOBS places at once (each place's simulators take slots of the machine's pool, HALSWING_SLOTS); any
# place where a fit fails or a path does not follow its input fails the target, and scripts/fits_summary.py prints
# each place's fits, which failed and why. FITS_CORNERS and FITS_AT choose fewer places (e.g. FITS_CORNERS=ss
# FITS_AT="--at vdd=0.665 --at temp=0 --at wire_scale=2").
FITS_CORNERS ?= tt ss ff
FITS_AT ?= --at vdd=0.665,0.735 --at temp=0,100 --at wire_scale=1,2
FITS_JOBS ?= 3
fits: all
	fail=0; for c in $(FITS_CORNERS); do signoff sim $(CONFIG) fits --corner $$c $(FITS_AT) -j $(FITS_JOBS) --out build/signoff/fits-$$c || fail=1; done; \
	$(PYTHON) scripts/fits_summary.py $(FITS_CORNERS:%=build/signoff/fits-%) || fail=1; exit $$fail

# The logic's flow alone (FLOW_THREADS, default 2, OpenROAD's threads); bench flow runs the same script in its own folder.
FLOW_THREADS ?= 2
FLOW_WORK := build/flow
FLOW_GDS := $(FLOW_WORK)/results/asap7/halswing/base/6_final.gds

flow:
	FLOW_THREADS=$(FLOW_THREADS) scripts/flow.sh $(FLOW_WORK)

# The flow's set-up alone: the logic through the stock steps of synthesis, the floorplan and the first global placement
# (3_1_place_gp_skip_io), in a folder emptied first, so that the stock Makefile finds nothing of an earlier run there.
# The layout fault that CI runs (signoff/halswing.toml) is refused by that placement.
FLOW_SETUP_WORK := build/flow-setup
flow-setup:
	rm -rf $(FLOW_SETUP_WORK)
	FLOW_THREADS=$(FLOW_THREADS) scripts/flow.sh $(FLOW_SETUP_WORK) place_gp_skip_io

# docs/layout.png from make flow's GDS, its title naming make flow's commit; or from a sign-off run's bench flow:
# make layout-png LAYOUT_GDS=RUN/spec/flow/tt/flow/results/asap7/halswing/base/6_final.gds LAYOUT_RUN="which run"
LAYOUT_GDS ?= $(FLOW_GDS)
LAYOUT_RUN ?= make flow of commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- rtl flow scripts/flow.sh || echo ' with changes'), $$(date -u -r $(LAYOUT_GDS) +%Y-%m-%d)
layout-png:
	@test -f $(LAYOUT_GDS) || { echo "make layout-png: no $(LAYOUT_GDS); run make flow first" >&2; exit 1; }
	@test -n "$$PYTHON_EXE" || { echo "make layout-png: PYTHON_EXE (a Python with the klayout module) is not set" >&2; exit 1; }
	$$PYTHON_EXE scripts/layout_png.py $(LAYOUT_GDS) docs/layout.png "$(LAYOUT_RUN)"

signoff: all
	signoff run $(CONFIG)

# The release check: signoff's release bars, under which nothing may stand open but a row whose three recorded
# attempts the locked file names (out_of_reach). It runs the whole sign-off again (about as long as CI's).
release: all
	signoff run -j 32 --release $(CONFIG)

# The datasheet from ONE sign-off run's folder (scripts/datasheet.py): docs/datasheet.md, its plots in docs/, and
# README.md's table of results with its "Run:" line. RUNNAME names the run (which run, on which commit, when).
# DATASHEET_FLAGS: more options of the script (--strict: any missing figure is an error).
RUN ?= build/signoff/halswing
DATASHEET_FLAGS ?=
datasheet: venv
	@test -n "$(strip $(RUNNAME))" || { echo 'make datasheet: give RUNNAME="which run, on which commit, when"' >&2; exit 1; }
	$(PYTHON) scripts/datasheet.py $(RUN) --run "$(RUNNAME)" --out docs/datasheet.md --readme README.md $(DATASHEET_FLAGS)

# The margin scan against the receiver's current (scripts/scan_iref.py). Bench lane at two places, tt (wire loads as
# estimated; wire_scale=1 is given so that the lane's *_wire2x rows do not add a second run at tt) and ss with every
# wire load doubled, at each scale S of SCAN_SCALES on the bench's reference current (`--at iref_scale=S`: signoff
# sets $$SIGNOFF_IREF_SCALE, and halswing/deck.py's IREF is iref_bench times it, for the lane, its block simulations
# and the model alike; the block decks that read {iref_bench} themselves are not scanned). Each run in
# build/scan/<place>_<S> (its signoff output, its log <place>_<S>.log, its exit status <place>_<S>.rc and its start
# and end times beside it), SCAN_JOBS runs at once (each takes its own slots of the machine's pool), in the order of
# SCAN_SCALES; a run whose rows fail is a result and does not stop the others. Then the table and the plot from those
# runs. Not part of CI (.ci/run and signoff run do not run it): a longer sweep (ten lane runs, about an hour of wall
# on a shared machine) whose results are recorded in their page, "The margin scan against the receiver's current".
# SCAN_RUNNAME names the run in the table; SCAN_FLAGS=--allow-not-run lists a point with no run (or one that has not
# ended) as not run, where without it the table refuses to be made.
SCAN_SCALES ?= 1 0.5 0.25 0.35 0.75
SCAN_JOBS ?= 3
SCAN_DIR := build/scan
SCAN_PLACE_tt := --corner tt --at wire_scale=1
SCAN_PLACE_ss_wire2 := --corner ss --at wire_scale=2
SCAN_PLACE_ff := --corner ff --at wire_scale=1
SCAN_RUNS := $(foreach s,$(SCAN_SCALES),tt_$(s) ss_wire2_$(s))
scan_scale = $(lastword $(subst _, ,$(1)))
scan_place = $(patsubst %_$(call scan_scale,$(1)),%,$(1))
SCAN_RUNNAME ?= make scan-iref on commit $$(cat $(SCAN_DIR)/tree.txt | head -1 | cut -c1-7)

scan-iref: all
	mkdir -p $(SCAN_DIR)
	{ git rev-parse HEAD; git status --porcelain --untracked-files=no | wc -l; date -u +%Y-%m-%dT%H:%M:%SZ; } > $(SCAN_DIR)/tree.txt
	$(MAKE) --no-print-directory -k -j $(SCAN_JOBS) $(SCAN_RUNS:%=scan-run-%)
	$(MAKE) --no-print-directory scan-iref-table

scan-run-%: all
	@test -n "$(SCAN_PLACE_$(call scan_place,$*))" || { echo "make scan-iref: no place $(call scan_place,$*)" >&2; exit 1; }
	mkdir -p $(SCAN_DIR); rm -f $(SCAN_DIR)/$*.rc $(SCAN_DIR)/$*.end; date -u +%Y-%m-%dT%H:%M:%SZ > $(SCAN_DIR)/$*.start
	rc=0; signoff sim $(CONFIG) lane $(SCAN_PLACE_$(call scan_place,$*)) --at iref_scale=$(call scan_scale,$*) \
	  --out $(SCAN_DIR)/$* > $(SCAN_DIR)/$*.log 2>&1 || rc=$$?; echo $$rc > $(SCAN_DIR)/$*.rc; \
	  date -u +%Y-%m-%dT%H:%M:%SZ > $(SCAN_DIR)/$*.end

# One run alone: make scan-run-<place>_<S> (place tt, ss_wire2, or ff: bench lane at ff, wire loads as estimated,
# which the table shows beside the two places where it is there, and which does not bound the scan).
# Bench model at ss (wire loads as estimated) at one scale, SCAN_MODEL_SCALE, beside the scan's runs in
# build/scan/model_ss_<S>: the model's statistical eye at the scan's lowest scale (scan-iref-table reads it).
scan-iref-model: all
	@test -n "$(SCAN_MODEL_SCALE)" || { echo "make scan-iref-model: give SCAN_MODEL_SCALE=S" >&2; exit 1; }
	mkdir -p $(SCAN_DIR); rm -f $(SCAN_DIR)/model_ss_$(SCAN_MODEL_SCALE).rc $(SCAN_DIR)/model_ss_$(SCAN_MODEL_SCALE).end
	date -u +%Y-%m-%dT%H:%M:%SZ > $(SCAN_DIR)/model_ss_$(SCAN_MODEL_SCALE).start
	rc=0; signoff sim $(CONFIG) model --corner ss --at iref_scale=$(SCAN_MODEL_SCALE) --out $(SCAN_DIR)/model_ss_$(SCAN_MODEL_SCALE) \
	  > $(SCAN_DIR)/model_ss_$(SCAN_MODEL_SCALE).log 2>&1 || rc=$$?; echo $$rc > $(SCAN_DIR)/model_ss_$(SCAN_MODEL_SCALE).rc; \
	  date -u +%Y-%m-%dT%H:%M:%SZ > $(SCAN_DIR)/model_ss_$(SCAN_MODEL_SCALE).end

scan-iref-table: venv
	$(PYTHON) scripts/scan_iref.py $(SCAN_DIR) --scales "$(SCAN_SCALES)" --run "$(SCAN_RUNNAME)" \
	  --md docs/scan_iref.md --png docs/scan_iref.png $(SCAN_FLAGS)

# The range's other ends (scripts/range_ends.py): bench lane at four points, wire loads as estimated at each
# (wire_scale=1 is given so that the lane's *_wire2x rows do not add a second run): tt with the transmitter chiplet's
# supply at 0.735 V and the receiver's at 0.665 V, and the reverse (`--at vdd_tx=V --at vdd_rx=V`: the lane's two
# chiplets on supplies of their own, and the model, so the training, with each chiplet's DC offset through the block
# simulations' supply sensitivities, model.at_chiplet_supplies); and the die at ss with the interposer's R and C (the
# channel, the bumps, the forwarded reference's trace) at -15 %, at ff with them at +15 % (`--at line_res_scale=S
# --at line_cap_scale=S`: halswing/deck.py, line_scales; the die's wire loads keep the corner's res_scale and
# cap_scale). Each run in build/range/<point> (its signoff output, its log <point>.log, its exit status <point>.rc,
# its start and end times and the tree it ran on, <point>.tree, beside it), RANGE_JOBS runs at once (each takes its
# own slots of the machine's pool); a run whose rows fail is a result and does not stop the others. Then the table,
# docs/range_ends.md. Not part of CI (.ci/run and signoff run do not run it): four lane runs (the ss and ff points
# took 10 and 11 minutes of wall each, one slot, on a machine shared with other runs). RANGE_FLAGS=--allow-not-run lists a point with no run (or one that has not
# ended) as such, where without it the table refuses to be made; RANGE_RUNNAME names the runs in the page. One point
# alone: make range-run-<point>.
RANGE_JOBS ?= 2
RANGE_DIR := build/range
RANGE_POINTS := tt_txhi_rxlo tt_txlo_rxhi ss_line_m15 ff_line_p15
RANGE_AT_tt_txhi_rxlo := --corner tt --at wire_scale=1 --at vdd_tx=0.735 --at vdd_rx=0.665
RANGE_AT_tt_txlo_rxhi := --corner tt --at wire_scale=1 --at vdd_tx=0.665 --at vdd_rx=0.735
RANGE_AT_ss_line_m15 := --corner ss --at wire_scale=1 --at line_res_scale=0.85 --at line_cap_scale=0.85
RANGE_AT_ff_line_p15 := --corner ff --at wire_scale=1 --at line_res_scale=1.15 --at line_cap_scale=1.15
RANGE_RUNNAME ?= make range-ends in $(RANGE_DIR), each point on the commit its row names

range-ends: all
	mkdir -p $(RANGE_DIR)
	$(MAKE) --no-print-directory -k -j $(RANGE_JOBS) $(RANGE_POINTS:%=range-run-%)
	$(MAKE) --no-print-directory range-ends-table

range-run-%: all
	@test -n "$(RANGE_AT_$*)" || { echo "make range-ends: no point $* (the points: $(RANGE_POINTS))" >&2; exit 1; }
	@git rev-parse --verify -q HEAD > /dev/null || { echo "make range-ends: not in a git tree (each run records its commit)" >&2; exit 1; }
	mkdir -p $(RANGE_DIR); rm -f $(RANGE_DIR)/$*.rc $(RANGE_DIR)/$*.end
	{ git rev-parse HEAD; git status --porcelain --untracked-files=no | wc -l; } > $(RANGE_DIR)/$*.tree
	date -u +%Y-%m-%dT%H:%M:%SZ > $(RANGE_DIR)/$*.start
	rc=0; signoff sim $(CONFIG) lane $(RANGE_AT_$*) --out $(RANGE_DIR)/$* > $(RANGE_DIR)/$*.log 2>&1 || rc=$$?; \
	  echo $$rc > $(RANGE_DIR)/$*.rc; date -u +%Y-%m-%dT%H:%M:%SZ > $(RANGE_DIR)/$*.end

range-ends-table: venv
	$(PYTHON) scripts/range_ends.py $(RANGE_DIR) --run "$(RANGE_RUNNAME)" --md docs/range_ends.md $(RANGE_FLAGS)

pending:
	@cat signoff/pending

clean:
	rm -rf build
