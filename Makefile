# aloe-sizer build

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# project environment, made by the first target that needs Python
VENV := .venv
PYTHON := $(VENV)/bin/python
ENVIRONMENT := $(VENV)/installed

CELLS := scf_opamp
NETLISTS := $(CELLS:%=build/xschem/%.spice)
LAYOUTS := $(CELLS:%=build/layout/%.mag)

.PHONY: all env derive views netlists layouts test signoff clean
.DELETE_ON_ERROR:
.SECONDARY:

all: views

env: $(ENVIRONMENT)

# create the environment, and install again when pyproject.toml is newer
$(ENVIRONMENT): pyproject.toml
	@echo "make: installing the Python environment in $(VENV)"
	test -x $(PYTHON) || python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --upgrade pip
	$(PYTHON) -m pip install -q -e ".[test]"
	touch $@

# ratios of the embedded target, and the response plot in build/derive
derive: $(ENVIRONMENT)
	$(PYTHON) -m aloe_sizer derive

views: netlists layouts

netlists: $(NETLISTS)

layouts: $(LAYOUTS)

# sized schematic copies and layout parameters
build/xschem/%.sch build/layout/%_sizes.tcl &: sizes/%.toml xschem/%.sch $(wildcard aloe_sizer/*.py) | $(ENVIRONMENT)
	$(PYTHON) -m aloe_sizer apply $< --schematics xschem --output build

# xschem needs its user folder, and an undo in memory when several netlists start together
build/xschem/%.spice: build/xschem/%.sch xschem/xschemrc
	mkdir -p $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory' -o build/xschem -N $*.spice $<
	grep -q '^\*\*\.subckt $* ' $@

build/layout/%.mag: build/layout/%_sizes.tcl layout/%.tcl
	rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl </dev/null >$*.magic.log 2>&1 || { tail -20 $*.magic.log; exit 1; }
	test -s $@

test: $(ENVIRONMENT)
	$(PYTHON) -m pytest -q

signoff: views
	signoff run signoff/scf_bump.toml

clean:
	rm -rf build
