# vetstage: size, draw and sign off the pipelined ADC front stage

PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
VETSTAGE := PYTHONPATH=src $(PY) -m vetstage
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
SCHEMATICS := resamp
LAYOUTS := resamp

.PHONY: all stage emit emitted netlists layouts check-layout signoff test clean

all: stage

$(VENV)/ready: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e ".[test]"
	touch $@

stage: emitted netlists layouts check-layout signoff

emit: $(VENV)/ready
	$(VETSTAGE) emit --out xschem

# emitted afresh for the comparison with the committed schematics
emitted: $(VENV)/ready
	$(VETSTAGE) emit --out build/emitted

# xschem wants a writable HOME with a .xschem folder, and netlists the top as a
# plain subcircuit only with lvs_netlist set
netlists: $(SCHEMATICS:%=build/xschem/%.spice)

build/xschem/%.spice: xschem/%.sch
	mkdir -p build/xschem build/home/.xschem
	HOME=$(CURDIR)/build/home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
		--tcl 'set lvs_netlist 1; set undo_type memory' -o build/xschem -N $*.spice $<
	grep -q '^\.subckt $*' $@

layouts: $(VENV)/ready
	$(VETSTAGE) layout --out build/gds

check-layout: layouts
	$(VETSTAGE) check-layout build/gds/resamp.gds --cell resamp

signoff:
	signoff run signoff/stage.toml

test: $(VENV)/ready
	PYTHONPATH=src $(PY) -m pytest -q

clean:
	rm -rf build
