# vetstage: size, draw and sign off the pipelined ADC front stage

PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
VETSTAGE := PYTHONPATH=src $(PY) -m vetstage
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
SCHEMATICS := resamp

.PHONY: all stage gmid size emit emitted netlists layouts check-layout signoff crosscheck crossings bench test clean

all: stage

$(VENV)/ready: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e ".[test]"
	touch $@

stage: size emitted netlists layouts check-layout signoff crosscheck

gmid: build/gmid/nfet_tt.csv
size: build/sizing/stage.json

build/gmid/nfet_tt.csv: signoff/stage.limits.toml $(VENV)/ready
	$(VETSTAGE) gmid --out build/gmid

build/sizing/stage.json: build/gmid/nfet_tt.csv spec/stage.toml $(wildcard src/vetstage/sizing/*.py)
	$(VETSTAGE) size --tables build/gmid --out build/sizing

# writes the committed schematics; the build only compares them
emit: build/sizing/stage.json
	$(VETSTAGE) emit --out xschem

emitted: build/sizing/stage.json
	$(VETSTAGE) emit --out build/emitted

# xschem wants a writable HOME with a .xschem folder, and netlists the top as a
# plain subcircuit only with lvs_netlist set
netlists: $(SCHEMATICS:%=build/xschem/%.spice)

build/xschem/%.spice: xschem/%.sch
	mkdir -p build/xschem build/home/.xschem
	HOME=$(CURDIR)/build/home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
		--tcl 'set lvs_netlist 1; set undo_type memory' -o build/xschem -N $*.spice $<
	grep -q '^\.subckt $*' $@

layouts: build/sizing/stage.json
	$(VETSTAGE) layout --out build/gds --sizes build/sizing/stage.json

check-layout: layouts
	$(VETSTAGE) check-layout build/gds/resamp.gds --cell resamp

signoff:
	signoff run signoff/stage.toml

crosscheck: netlists build/sizing/stage.json
	$(VETSTAGE) crosscheck --sizes build/sizing/stage.json --netlist build/xschem/resamp.spice

# once before the corners count as closed, not in CI
crossings: netlists
	rm -rf build/crossings/runs
	$(VETSTAGE) crossings --netlist build/xschem/resamp.spice --out build/crossings

# wall time of the sweeps and the sizing, a benchmark rather than a test
bench: $(VENV)/ready
	@rm -rf build/bench; start=$$(date +%s%N); \
	$(VETSTAGE) gmid --out build/bench/gmid >/dev/null; middle=$$(date +%s%N); \
	$(VETSTAGE) size --tables build/bench/gmid --out build/bench/sizing >/dev/null; end=$$(date +%s%N); \
	echo "bench: gmid $$(( (middle - start) / 1000000 )) ms, size $$(( (end - middle) / 1000000 )) ms on $$(nproc) cores"

test: $(VENV)/ready
	PYTHONPATH=src $(PY) -m pytest -q

clean:
	rm -rf build
