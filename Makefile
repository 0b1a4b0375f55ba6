SHELL := /bin/bash
PYTHON ?= python3
BUILD := build
XSCHEM_SRC := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,$(BUILD)/xschem/%.spice,$(XSCHEM_SRC))
VA_SRC := $(wildcard model/*.va)
OSDI := $(patsubst model/%.va,$(BUILD)/osdi/%.osdi,$(VA_SRC))

.PHONY: all netlists osdi deps lock test clean behavioural equations swap

all: netlists osdi

netlists: $(NETLISTS)

osdi: $(OSDI)

# xschem comments out the top .subckt of a netlist, so it is restored here
$(BUILD)/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym xschem/asap7/*.sym) xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	cd $(@D) && xschem -n -s -q -x --rcfile $(CURDIR)/xschem/xschemrc --tcl 'set undo_type memory' -o $(CURDIR)/$(@D) $(CURDIR)/$< > $*.log 2>&1
	sed -i -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $@
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; exit 1; }

$(BUILD)/osdi/%.osdi: model/%.va
	@mkdir -p $(@D)
	openvaf -o $@ $<

clean:
	rm -rf $(BUILD)

# python packages the benches and tests import
deps:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

# main job: the closed transistor loop at the typical corner
lock: deps all
	signoff sim signoff/rxpll.toml loop --corner tt

test: deps all
	$(PYTHON) -m pytest -q tests

# the behavioural loop, seed of the model
behavioural: osdi
	@mkdir -p $(BUILD)/behavioural
	$(PYTHON) model/run_behavioural.py $(BUILD)/behavioural

# loop equations at nominal values
equations:
	$(PYTHON) model/loop.py

# behavioural blocks swapped for transistors one group at a time, at tt
SWAP_STAGES := rxpll_swap_detector rxpll_swap_pump rxpll_swap_divider
swap: all
	for stage in $(SWAP_STAGES); do $(PYTHON) bench/swap.py $$stage $(BUILD)/swap || exit 1; done

# lock transient of a loop run, for the docs
doc/lock_tt.png: $(BUILD)/signoff/rxpll.sim.loop/spec/loop/tt/loop.txt
	$(PYTHON) bench/plot_lock.py $< $@ --title "closed transistor loop, tt, N = 18 (schematic)"
