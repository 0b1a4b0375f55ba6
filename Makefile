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

# the whole transistor loop for 500 ns at the typical corner, about 90 cpu minutes
lock: deps all
	$(PYTHON) bench/swap.py rxpll $(BUILD)/lock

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
LOCK_RUN := $(BUILD)/signoff/rxpll.sim.loop/spec/loop/tt
doc/lock_tt.png: $(LOCK_RUN)/loop.txt $(LOCK_RUN)/phase_errors.txt
	$(PYTHON) bench/plot_lock.py $(LOCK_RUN) $@ --title "settling run of the loop bench, tt, N = 18 (schematic with fitted ring)"

# tuning curves at tt for the docs, from the tuning bench's table
TUNING_TT := $(BUILD)/tuning_tt/spec/tuning/tt/tuning.csv

# signoff exits non-zero while a row is missed, and the table is still written
$(TUNING_TT): bench/tuning.py $(NETLISTS) spice/params.spice spice/ring.spice spice/phasegen.spice
	signoff sim signoff/rxpll.toml tuning --corner tt --out $(BUILD)/tuning_tt || test -f $@

doc/tuning.png: $(TUNING_TT) bench/plot_tuning.py
	$(PYTHON) bench/plot_tuning.py $< $@ --title "ring tuning curves with the phase-generator load, tt (schematic)"

# ring benches once at the crossings of the specification's ranges, outside CI; a missed row stops none of them
CROSSINGS := $(BUILD)/crossings
.PHONY: tuning-crossings
tuning-crossings: all
	-signoff sim signoff/rxpll.toml tuning ringstart --corner ss_hot --at temp=-40 --out $(CROSSINGS)/ss_cold
	-signoff sim signoff/rxpll.toml tuning ringstart --corner ff_cold --at temp=110 --at vdd=0.665 --out $(CROSSINGS)/ff_hot_low_supply
	-signoff sim signoff/rxpll.toml tuning ringstart --corner ss_hot --at rscale=0.8 --at cscale=0.8 --out $(CROSSINGS)/ss_small_passives
	-signoff sim signoff/rxpll.toml tuning ringstart --corner ff_cold --at rscale=1.2 --at cscale=1.2 --out $(CROSSINGS)/ff_large_passives

# the four crossings by name, for the benches that run each as its own target
CROSSING_ss_cold := --corner ss_hot --at temp=-40
CROSSING_ff_hot_low_supply := --corner ff_cold --at temp=110 --at vdd=0.665
CROSSING_ss_small_passives := --corner ss_hot --at rscale=0.8 --at cscale=0.8
CROSSING_ff_large_passives := --corner ff_cold --at rscale=1.2 --at cscale=1.2
CROSSING_NAMES := ss_cold ff_hot_low_supply ss_small_passives ff_large_passives

# pump bench once at the crossings, outside CI
.PHONY: pump-crossings
pump-crossings: $(addprefix pump-crossing-,$(CROSSING_NAMES))
pump-crossing-%: all
	-signoff sim signoff/rxpll.toml pump $(CROSSING_$*) --out $(CROSSINGS)/pump_$*

# loop bench once at the crossings, outside CI, at N = 14 and N = 18 as in CI; each crossing is its own target
# with one worker, so make -j4 loop-crossings runs them side by side on four cores
.PHONY: loop-crossings
loop-crossings: $(addprefix loop-crossing-,$(CROSSING_NAMES))
loop-crossing-%: all
	-LOOP_WORKERS=1 signoff sim signoff/rxpll.toml loop $(CROSSING_$*) --out $(CROSSINGS)/loop_$*

# divider bench once at the crossings of the specification's ranges, outside CI
.PHONY: divider-crossings
divider-crossings: all
	signoff sim signoff/rxpll.toml divider --corner ss_hot --at temp=-40 --out $(CROSSINGS)/divider_ss_cold
	signoff sim signoff/rxpll.toml divider --corner ff_cold --at temp=110 --at vdd=0.665 --out $(CROSSINGS)/divider_ff_hot_low_supply
	signoff sim signoff/rxpll.toml divider --corner ss_hot --at rscale=0.8 --at cscale=0.8 --out $(CROSSINGS)/divider_ss_small_passives
	signoff sim signoff/rxpll.toml divider --corner ff_cold --at rscale=1.2 --at cscale=1.2 --out $(CROSSINGS)/divider_ff_large_passives

# controller benches outside signoff, and a synthesis check of the RTL
.PHONY: logic logic-synth
logic:
	$(PYTHON) bench/logic/run.py $(BUILD)/logic

logic-synth:
	@mkdir -p $(BUILD)/logic
	TMPDIR=/tmp yosys -q -l $(BUILD)/logic/synth.log -p "read_slang rtl/rxpll_fb_counter.sv rtl/rxpll_ctrl.sv --top rxpll_ctrl; synth -top rxpll_ctrl; stat"

# controller through the stock OpenROAD flow outside signoff, into build/flow
.PHONY: flow
flow:
	SIGNOFF_DIR= bash flow/run.sh

# the routed controller from make flow around the logic bench's model in Icarus: its start-up and lock case at
# N = 18 on the cells' own Verilog models, which carry no delays
ROUTED := $(BUILD)/flow/results/asap7/rxpll_ctrl/base
CELL_MODELS = $(wildcard $(FLOW_HOME)/platforms/asap7/verilog/stdcell/asap7sc7p5t_*.v)
.PHONY: gate-level
gate-level:
	@test -f $(ROUTED)/6_final.v || { echo "no routed netlist in $(ROUTED); run make flow"; exit 1; }
	@test -n "$(CELL_MODELS)" || { echo "no cell models under $(FLOW_HOME)"; exit 1; }
	@mkdir -p $(BUILD)/gate_level
	iverilog -g2012 -DGATE_LEVEL -o $(BUILD)/gate_level/tb.vvp bench/logic/tb_logic.sv bench/logic/pll_model.sv \
	  $(ROUTED)/6_final.v $(CELL_MODELS) > $(BUILD)/gate_level/build.log 2>&1
	vvp -n $(BUILD)/gate_level/tb.vvp | tee $(BUILD)/gate_level/run.log
	grep -q '^checks = [1-9]' $(BUILD)/gate_level/run.log && grep -qx 'failures = 0' $(BUILD)/gate_level/run.log

# picture of the routed controller for the docs, metal 1 to 5
doc/controller_layout.png: bench/plot_layout.py
	@test -f $(ROUTED)/6_final.gds || { echo "no routed layout in $(ROUTED); run make flow"; exit 1; }
	$(PYTHON_EXE) bench/plot_layout.py $(ROUTED)/6_final.gds $(FLOW_HOME)/platforms/asap7/KLayout/asap7.lyp M1,M2,M3,M4,M5 $@

# model bench at the typical corner, and the slow tail of a phase step from the loop equations
.PHONY: model tail
model: deps all
	signoff sim signoff/rxpll.toml model --corner tt

tail: osdi
	$(PYTHON) model/loop.py tail
	$(PYTHON) model/loopmodel.py $(BUILD)/tail

# phase noise estimate by source from the model bench's tt run, for the docs
doc/phase_noise.png: $(BUILD)/signoff/rxpll.sim.model/spec/model/tt/runs/phase_noise.txt
	$(PYTHON) bench/plot_noise.py $< $@ --title "phase noise estimate by source, tt, N = 18 (model)"

# phases bench once with one sample at the crossings of the specification's ranges, outside CI; phase_samples
# reads 1 there, and a missed row stops none of them
.PHONY: phases-crossings
phases-crossings: all
	-PHASES_SAMPLES=1 signoff sim signoff/rxpll.toml phases --corner ss_hot --at temp=-40 --out $(CROSSINGS)/phases_ss_cold
	-PHASES_SAMPLES=1 signoff sim signoff/rxpll.toml phases --corner ff_cold --at temp=110 --at vdd=0.665 --out $(CROSSINGS)/phases_ff_hot_low_supply
	-PHASES_SAMPLES=1 signoff sim signoff/rxpll.toml phases --corner ss_hot --at rscale=0.8 --at cscale=0.8 --out $(CROSSINGS)/phases_ss_small_passives
	-PHASES_SAMPLES=1 signoff sim signoff/rxpll.toml phases --corner ff_cold --at rscale=1.2 --at cscale=1.2 --out $(CROSSINGS)/phases_ff_large_passives

# trim of one path through the transistor detector at tt on one seed, beside the replay of the same sample;
# ten 200 ns decisions take longer than the phases bench's time-out, so it runs outside signoff sim
.PHONY: phases-closed-trim
phases-closed-trim: deps all
	$(PYTHON) bench/typical.py $(BUILD)/phases_closed_trim $(PYTHON) bench/phases.py --closed

# phases bench at the three corners on seeds 203 and 207, outside CI, with two ngspice runs at once; two samples of
# that set once read falling trim steps. phase_samples counts the bench's own seeds alone and reads 0 here, so
# signoff's exit is ignored and the target fails only where a corner gave no least step
TRIM_SEEDS ?= 203,207
TRIM_SEEDS_OUT ?= $(BUILD)/trim_seeds
.PHONY: trim-seeds
trim-seeds: all
	-PHASES_SEEDS=$(TRIM_SEEDS) PHASES_WORKERS=2 signoff sim signoff/rxpll.toml phases --corner tt,ss_hot,ff_cold --out $(TRIM_SEEDS_OUT) -j 1
	@test "$$(grep -c '^dcc_step_min,' $(TRIM_SEEDS_OUT)/spec/values.csv)" = 3 || { echo "a corner gave no least trim step; see $(TRIM_SEEDS_OUT)/spec/phases"; exit 1; }

# model bench once at the crossings of the specification's ranges, outside CI
.PHONY: model-crossings
model-crossings: all
	-MODEL_WORKERS=1 signoff sim signoff/rxpll.toml model --corner ss_hot --at temp=-40 --out $(CROSSINGS)/model_ss_cold
	-MODEL_WORKERS=1 signoff sim signoff/rxpll.toml model --corner ff_cold --at temp=110 --at vdd=0.665 --out $(CROSSINGS)/model_ff_hot_low_supply
	-MODEL_WORKERS=1 signoff sim signoff/rxpll.toml model --corner ss_hot --at rscale=0.8 --at cscale=0.8 --out $(CROSSINGS)/model_ss_small_passives
	-MODEL_WORKERS=1 signoff sim signoff/rxpll.toml model --corner ff_cold --at rscale=1.2 --at cscale=1.2 --out $(CROSSINGS)/model_ff_large_passives

# every bench of the configuration at tt, ss_hot and ff_cold with the wire load of each local net doubled to
# 0.30 fF (still times cscale), outside CI, beside the last signoff run at 0.15 fF; the margin table compares the two.
# signoff exits non-zero while a row is missed and still writes the values; a bench that can't run leaves its rows
# without a value, which the margin table reports and fails on
WIRELOAD := $(BUILD)/wireload
WIRELOAD_BASE ?= $(BUILD)/signoff/rxpll/spec/values.csv
BENCHES = $(shell $(PYTHON) -c "import tomllib; print(' '.join(b['name'] for b in tomllib.load(open('signoff/rxpll.toml', 'rb'))['bench']))")
# a bench that gave no value at a corner (a time-out on a shared machine) runs again with
# make wireload-again BENCH=model CORNER=ff_cold, and the table then takes
# WIRELOAD_MORE="build/wireload-again/model_ff_cold/spec/values.csv"
WIRELOAD_MORE ?=
.PHONY: wireload wireload-table wireload-again
wireload: deps all
	-signoff sim signoff/rxpll.toml $(BENCHES) --corner tt,ss_hot,ff_cold --at cwire=3e-16 --out $(WIRELOAD)
	$(MAKE) wireload-table

wireload-table:
	$(PYTHON) bench/margins.py signoff/rxpll.toml --base $(WIRELOAD_BASE) --doubled $(WIRELOAD)/spec/values.csv $(WIRELOAD_MORE) --out $(WIRELOAD)/margins.md

wireload-again: deps all
	-signoff sim signoff/rxpll.toml $(BENCH) --corner $(CORNER) --at cwire=3e-16 --out $(BUILD)/wireload-again/$(BENCH)_$(CORNER)

# the datasheet's margin table compares two recorded runs, whose spec/values.csv files are kept in doc/runs as
# signoff wrote them (make record-run RUN=N FROM=build/signoff/rxpll/spec/values.csv); every csv file of a run's
# folder belongs to that run, so a bench run again at a corner adds a file beside it
BASE_RUN ?= X
DOUBLED_RUN ?= W4
.PHONY: record-run
record-run:
	@test -n "$(RUN)" && test -f "$(FROM)" || { echo "usage: make record-run RUN=NAME FROM=spec/values.csv [RUN_FILE=values.csv]"; exit 1; }
	mkdir -p doc/runs/$(RUN)
	cp $(FROM) doc/runs/$(RUN)/$(or $(RUN_FILE),values.csv)

doc/margins.md: $(wildcard doc/runs/$(BASE_RUN)/*.csv doc/runs/$(DOUBLED_RUN)/*.csv) bench/margins.py signoff/rxpll.toml signoff/rxpll.limits.toml
	$(PYTHON) bench/margins.py signoff/rxpll.toml --base $(wildcard doc/runs/$(BASE_RUN)/*.csv) --doubled $(wildcard doc/runs/$(DOUBLED_RUN)/*.csv) --out $@ > /dev/null

# mid-code spacing of the phases bench with mismatch on one device group at a time, and each group's share of
# the variance of one interval, outside CI; make phases-attribution ATTRIBUTION_CORNER=tt ATTRIBUTION_GHZ=4.5
# ATTRIBUTION_AT="--at cwire=3e-16". signoff exits non-zero because the bench's rows get no value
ATTRIBUTION_CORNER ?= ss_hot
ATTRIBUTION_GHZ ?= 3.5
ATTRIBUTION_AT ?=
ATTRIBUTION := $(BUILD)/phases_attribution
.PHONY: phases-attribution
phases-attribution: all
	-PHASES_ATTRIBUTION=$(ATTRIBUTION_GHZ) signoff sim signoff/rxpll.toml phases --corner $(ATTRIBUTION_CORNER) $(ATTRIBUTION_AT) --out $(ATTRIBUTION)
	cat $(ATTRIBUTION)/spec/phases/$(ATTRIBUTION_CORNER)/attribution.txt
