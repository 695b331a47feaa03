# vetstage: size, draw and sign off the pipelined ADC front stage

PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
VETSTAGE := PYTHONPATH=src $(PY) -m vetstage
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

# Every tool gets a writable HOME, because without one Magic dies on signal 11 inside signoff
ifeq ($(shell [ -n "$$HOME" ] && [ -w "$$HOME" ] && echo writable),)
export HOME := $(CURDIR)/build/home
$(shell mkdir -p $(HOME))
endif

# The emitted cell schematics, and the testbenches tb_CELL_BENCH.sch, which become
# build/benches/BENCH.spice. Cell names hold no _, so the bench is what follows the cell.
SCHEMATICS := $(filter-out tb_%,$(basename $(notdir $(wildcard xschem/*.sch))))
TESTBENCHES := $(basename $(notdir $(wildcard xschem/tb_*.sch)))
bench_of = $(patsubst tb_$(word 2,$(subst _, ,$(1)))_%,%,$(1))
testbench_of = $(strip $(foreach testbench,$(TESTBENCHES),$(if $(filter $(1),$(call bench_of,$(testbench))),$(testbench))))
BENCHES := $(foreach testbench,$(TESTBENCHES),$(call bench_of,$(testbench)))

# xschem gets a HOME of its own with a .xschem folder, and finds our symbols in xschem/
XSCHEM := HOME=$(CURDIR)/build/home xschem -n -s -q -x --rcfile $(XSCHEMRC)
XSCHEM_PATH := set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem

.PHONY: all stage gmid size emit emitted netlists layouts pictures check-layout signoff equivalence crosscheck calibrate weights weight-spread offset-check capdac-steps mc-long crossings bench bench-sweeps bench-calibration test clean

all: stage

$(VENV)/ready: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e ".[test]"
	touch $@

stage: size emitted netlists layouts pictures check-layout signoff equivalence crosscheck

gmid: build/gmid/nfet_tt.csv
size: build/sizing/stage.json

build/gmid/nfet_tt.csv: signoff/stage.limits.toml $(wildcard src/vetstage/sweeps/*.py) $(VENV)/ready
	$(VETSTAGE) gmid --out build/gmid

build/sizing/stage.json: build/gmid/nfet_tt.csv spec/stage.toml $(wildcard src/vetstage/sizing/*.py)
	$(VETSTAGE) size --tables build/gmid --out build/sizing

# writes the committed symbols and schematics; the build only compares them
emit: build/sizing/stage.json
	$(VETSTAGE) emit --out xschem

emitted: build/sizing/stage.json
	rm -rf build/emitted
	$(VETSTAGE) emit --out build/emitted

netlists: $(SCHEMATICS:%=build/xschem/%.spice) $(BENCHES:%=build/benches/%.spice)

# a cell as a plain subcircuit, which xschem writes for the top only with lvs_netlist set
build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	mkdir -p build/xschem build/home/.xschem
	$(XSCHEM) --tcl '$(XSCHEM_PATH); set lvs_netlist 1' -o build/xschem -N $*.spice $<
	grep -q '^\.subckt $*' $@

# a testbench as the top-level deck that signoff runs
.SECONDEXPANSION:
build/benches/%.spice: xschem/$$(call testbench_of,$$*).sch $(wildcard xschem/*.sym) $(SCHEMATICS:%=xschem/%.sch)
	mkdir -p build/benches build/home/.xschem
	$(XSCHEM) --tcl '$(XSCHEM_PATH)' -o build/benches -N $*.spice $<
	! grep -q 'IS MISSING' $@
	grep -q '^Xdut ' $@

layouts: build/sizing/stage.json
	$(VETSTAGE) layout --out build/gds --sizes build/sizing/stage.json

# the pictures in doc/, drawn from the layouts; committed with this target as their generator
pictures: layouts
	$(VETSTAGE) picture build/gds/capdac.gds --cell capdac --out doc/capdac.png

check-layout: layouts
	$(VETSTAGE) check-layout build/gds/resamp.gds --cell resamp
	$(VETSTAGE) check-layout build/gds/comparator.gds --cell comparator
	$(VETSTAGE) check-layout build/gds/capdac.gds --cell capdac

signoff:
	signoff run signoff/stage.toml

# mdac against the whole stage at each corner, from the last signoff run
equivalence: build/sizing/stage.json
	$(VETSTAGE) equivalence build/signoff/stage/spec --corners tt,ss,ff --samples 1,2 --sizes build/sizing/stage.json --out build/equivalence

crosscheck: netlists build/sizing/stage.json
	$(VETSTAGE) crosscheck --sizes build/sizing/stage.json --netlist build/xschem/resamp.spice --mdac-netlist build/xschem/mdac.spice

# the estimator in the behavioural converter on ten draws of the sized capacitors
calibrate: build/sizing/stage.json
	$(VETSTAGE) calibrate --sizes build/sizing/stage.json --samples 10 --out build/calibration

# the second simulation of row 6: the .ac weights against a transient of one conversion per
# select pattern, at tt on mismatch seed 1
weights: netlists build/sizing/stage.json
	$(VETSTAGE) weights --sizes build/sizing/stage.json --netlist build/xschem/mdac.spice --corner tt --seed 1 --out build/weights

# the spread of the weights that the sndr runs of the last signoff run measured
weight-spread: build/sizing/stage.json
	$(VETSTAGE) weight-spread build/signoff/stage/spec/sndr --corners tt,ss,ff --samples 10 --sizes build/sizing/stage.json --out build/weights

# row 6 on 200 mismatch samples per corner, and the spread of every element's weight, and row 5
# on 400, outside CI
mc-long: netlists build/sizing/stage.json
	signoff sim signoff/stage.toml offset --samples 400
	signoff sim signoff/stage.toml sndr --schematic --samples 200
	$(VETSTAGE) weight-spread build/signoff/stage.sim.sndr/spec/sndr --each --corners tt,ss,ff --samples 200 --sizes build/sizing/stage.json --out build/mc-long

# the step sizes and summing-node wiring of the capdac that the last signoff run extracted
capdac-steps: build/sizing/stage.json
	$(VETSTAGE) capdac-steps --netlist build/signoff/stage/netlists/capdac.spice --sizes build/sizing/stage.json --out build/steps

# row 5's offset sigma at tt in the last signoff run against the one that sizing rule 3 predicts
offset-check: build/sizing/stage.json
	$(VETSTAGE) offset-check --sizes build/sizing/stage.json --runs build/signoff/stage/spec/offset --out build/sizing/offset_check.json

# once before the corners count as closed, not in CI; resamp and the comparator as the last
# signoff run extracted them, mdac, subadc and the stage on their schematics until they are laid out
crossings: netlists
	rm -rf build/crossings/runs
	$(VETSTAGE) crossings --netlist build/signoff/stage/netlists/resamp.spice --stage-netlist build/xschem/stage.spice --mdac-netlist build/xschem/mdac.spice --subadc-netlist build/xschem/subadc.spice --comparator-netlist build/signoff/stage/netlists/comparator.spice --extracted build/signoff/stage/netlists/resamp.spice build/signoff/stage/netlists/capdac.spice --out build/crossings

# wall time of the sweeps and the sizing, and conversions per second of the calibration;
# a benchmark rather than a test. CI runs only the calibration's part, because its build has
# just run the same sweeps and sizing, which take two core-minutes more.
bench: bench-sweeps bench-calibration

bench-sweeps: $(VENV)/ready
	@rm -rf build/bench; start=$$(date +%s%N); \
	$(VETSTAGE) gmid --out build/bench/gmid >/dev/null; middle=$$(date +%s%N); \
	$(VETSTAGE) size --tables build/bench/gmid --out build/bench/sizing >/dev/null; end=$$(date +%s%N); \
	echo "bench: gmid $$(( (middle - start) / 1000000 )) ms, size $$(( (end - middle) / 1000000 )) ms on $$(nproc) cores"

bench-calibration: $(VENV)/ready
	PYTHONPATH=src $(PY) -m vetstage.calibration.bench

# every case in a folder of its own, so the cases spread over the cores; a module stays on
# one worker, so its fixtures are built once
test: $(VENV)/ready
	PYTHONPATH=src $(PY) -m pytest -q -n auto --dist loadscope

clean:
	rm -rf build
