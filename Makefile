# EMPRA build, benches and checks

PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3
CELLS := csa_pair diffamp shaper trigger bias
NETLISTS := $(CELLS:%=build/netlist/%.spice)
LAYOUT := build/layout/csa_pair.gds
EXTRACTED := build/extracted/csa_pair.spice
CONFIG := signoff/empra.toml
RECORDS := benches/records.toml
CORNER ?= tt

.PHONY: all netlists layout extracted deps test event signoff powerup overload plots crossings

all: netlists layout

netlists: $(NETLISTS)

# xschem needs its own folder under HOME, or parallel runs can exit with no netlist
build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
		-o build/netlist -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

# the drawn core, which every channel run simulates extracted
layout: $(LAYOUT)

$(LAYOUT): layout/csa_pair.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/csa_pair.tcl > build/layout/magic.log 2>&1 \
		|| { cat build/layout/magic.log; exit 1; }
	@test -s $@ || { cat build/layout/magic.log; echo "magic wrote no $@"; exit 1; }

# the flat netlist that signoff simulates, for the stability probe's test
extracted: $(EXTRACTED)

$(EXTRACTED): $(LAYOUT) build/netlist/csa_pair.spice
	signoff extract signoff/csa_pair.toml csa_pair

build/deps.stamp: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install -q --no-cache-dir --disable-pip-version-check -r requirements.txt
	@touch $@

deps: build/deps.stamp

test: deps netlists extracted
	$(PYTHON) -m pytest -q tests

# one CPG event at G = 1, plotted
event: deps netlists layout
	signoff sim $(CONFIG) function --corner $(CORNER) --samples 0 --out build/event
	$(PYTHON) -m empra.plot event build/event/spec/function/$(CORNER) build/event.png

signoff: deps netlists layout
	signoff run $(CONFIG)

# recorded runs outside CI
powerup: deps netlists layout
	signoff sim $(RECORDS) powerup --corner $(CORNER) --samples 0 --out build/powerup

overload: deps netlists layout
	signoff sim $(RECORDS) overload --corner $(CORNER) --samples 0 --out build/overload

# shortest benches at the crossings of the ranges, outside CI
crossings: deps netlists layout
	$(PYTHON) -m empra.crossings

# datasheet plots, written from the sign-off run's typical corner
plots: deps layout
	$(PYTHON) -m empra.plot pulses build/signoff/empra/spec/linearity/tt doc/pulses.png
	$(PYTHON) -m empra.plot spectrum build/signoff/empra/spec/noise/tt doc/noise.png
	$(PYTHON) -m empra.plot event build/signoff/empra/spec/function/tt doc/event.png
	$(PYTHON_EXE) layout/plot.py $(LAYOUT) doc/layout.png
