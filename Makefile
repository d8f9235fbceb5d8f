# halswing: build, benches and sign-off. `make help` lists the targets.
SHELL := /bin/bash
PYTHON ?= python3
CELLS := tx_mux4 tx_pulse tx_drive tx_keeper tx_rstring rx_amp rx_restore rx_saff rx_div2 rx_demux2 rx_clkbuf
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIG := signoff/halswing.toml
BENCH ?= lane
CORNER ?= tt

.PHONY: help all netlists channel kit test bench lane signoff pending clean eye

help:
	@echo "make netlists        netlist the eleven xschem leaves into build/netlist/"
	@echo "make channel         fit the channel model to its RC ladder: build/channel/channel.spice"
	@echo "make kit             the kit inverters the benches drive with: build/kit/kit_cells.spice"
	@echo "make all             everything above"
	@echo "make test            the project's tests (pytest)"
	@echo "make bench BENCH=b CORNER=c   one bench at one corner through signoff sim (default lane at tt)"
	@echo "make lane            the transistor lane at tt (signoff sim ... lane --corner tt)"
	@echo "make eye             the lane at tt, then docs/eye_tt.png from its run"
	@echo "make signoff         the whole sign-off: signoff run $(CONFIG)"
	@echo "make pending         print signoff/pending"
	@echo "make clean           remove build/"

all: netlists channel kit

netlists: $(NETLISTS)

build/netlist/%.spice: cells/%.sch xschem/xschemrc xschem/symbols/nfet.sym xschem/symbols/pfet.sym scripts/netlist.sh
	scripts/netlist.sh build/netlist $<

channel: build/channel/channel.spice

build/channel/channel.spice: scripts/make_channel.py halswing/channel.py
	$(PYTHON) scripts/make_channel.py $@

kit: build/kit/kit_cells.spice

build/kit/kit_cells.spice: scripts/kitcells.py
	$(PYTHON) scripts/kitcells.py $@ INVx1_ASAP7_75t_R INVx2_ASAP7_75t_R INVx4_ASAP7_75t_R INVx8_ASAP7_75t_R

test: all
	$(PYTHON) -m pytest -q tests

bench: all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

lane: all
	signoff sim $(CONFIG) lane --corner tt

eye: lane
	cp build/signoff/halswing.sim.lane/spec/lane/tt/eye.png docs/eye_tt.png

signoff: all
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

clean:
	rm -rf build
