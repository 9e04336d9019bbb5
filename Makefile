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

.PHONY: all netlists layout extracted deps test event signoff powerup overload plots crossings model model-events split-ideal fringe noise-split gsweep fine gcodes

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

# the model against the transistors at one corner, plotted
model: deps netlists layout
	signoff sim $(CONFIG) model --corner $(CORNER) --samples 0 --out build/model
	$(PYTHON) -m empra.plot model build/model/spec/model/$(CORNER) doc/model.png

# the model against the transistors on events outside its fit, with the residual and trigger plotted
model-events: deps netlists layout
	signoff sim $(CONFIG) model_events --corner $(CORNER) --samples 0 --out build/model-events
	$(PYTHON) -m empra.plot residual build/model-events/spec/model_events/$(CORNER) doc/model_events.png

# the matching bench with ideal charge amplifiers, for the crosstalk term of the G error split
split-ideal: deps netlists layout
	signoff sim $(RECORDS) split_ideal --corner tt --samples 0 --out build/split-ideal

signoff: deps netlists layout
	signoff run $(CONFIG)

# recorded runs outside CI
powerup: deps netlists layout
	signoff sim $(RECORDS) powerup --corner $(CORNER) --samples 0 --out build/powerup

overload: deps netlists layout
	signoff sim $(RECORDS) overload --corner $(CORNER) --samples 0 --out build/overload

# G on the shaped pulse at gf = 0, 1, 5, 10 and 15
fine: deps netlists layout
	signoff sim $(RECORDS) fine --corner $(CORNER) --samples 0 -j 1 --out build/fine

# the code table: branch shares in GCODE_SAMPLES mismatch samples at three
# corners, and the ENC at tt, written into doc/gcodes.md; the target ends with
# the worst of signoff's statuses
GCODES := build/gcodes
GCODE_SAMPLES ?= 20
GCODE_CORES ?= 2

gcodes: deps netlists layout
	@rm -f $(GCODES).status; mkdir -p $(GCODES)
	for corner in tt ss_cold ff_hot; do \
		signoff sim $(RECORDS) gcodes --corner $$corner --samples $(GCODE_SAMPLES) -j $(GCODE_CORES) --out $(GCODES)/$$corner \
			|| echo $$corner >> $(GCODES).status; \
	done
	signoff sim $(RECORDS) gcodes_noise --corner tt --samples 0 -j 1 --out $(GCODES)/noise || echo noise >> $(GCODES).status
	$(PYTHON) -m empra.gcodes table $(GCODES) doc/gcodes.md --samples $(GCODE_SAMPLES) \
		--command 'make gcodes GCODE_SAMPLES=$(GCODE_SAMPLES)'
	@if [ -s $(GCODES).status ]; then echo "signoff failed at: $$(cat $(GCODES).status)"; exit 1; fi

# ENC at G = 0 split by noise source
noise-split: deps netlists layout
	signoff sim $(RECORDS) noise_split --corner $(CORNER) --samples 0 --out build/noise-split

# G of the narrowest 662 keV line at each mu*tau, into doc/gsweep.md and doc/gsweep.png
gsweep: deps netlists layout
	signoff sim $(RECORDS) gsweep --corner $(CORNER) --samples 0 --out build/gsweep

# gain at ff_hot without the MIM plate-to-plate fringe, outside CI
FRINGE := build/fringe/csa_pair.spice

$(FRINGE): $(EXTRACTED) empra/fringe.py
	$(PYTHON) -m empra.fringe $(EXTRACTED) $@

fringe: deps netlists $(FRINGE)
	signoff sim benches/fringe.toml gain --corner ff_hot --samples 0 --out build/fringe-run

# rows at the crossings of the ranges, judged by signoff outside CI, and its
# table copied into doc/crossings.md; the target ends with signoff's own status
CROSSINGS := signoff run benches/crossings.toml --only spec --out build/crossings

crossings: deps netlists layout
	{ /usr/bin/time -f '%e %U %S' -o build/crossings.time $(CROSSINGS); echo $$? > build/crossings.status; } 2>&1 | tee build/crossings.log
	$(PYTHON) -m empra.crossings doc/crossings.md --command '$(CROSSINGS)'
	@exit $$(cat build/crossings.status)

# datasheet plots, written from the sign-off run's typical corner
plots: deps layout
	$(PYTHON) -m empra.plot pulses build/signoff/empra/spec/linearity/tt doc/pulses.png
	$(PYTHON) -m empra.plot spectrum build/signoff/empra/spec/noise/tt doc/noise.png
	$(PYTHON) -m empra.plot event build/signoff/empra/spec/function/tt doc/event.png
	$(PYTHON) -m empra.plot model build/signoff/empra/spec/model/tt doc/model.png
	$(PYTHON_EXE) layout/plot.py $(LAYOUT) doc/layout.png
