# aloe-sizer build

PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

CELLS := scf_opamp
NETLISTS := $(CELLS:%=build/xschem/%.spice)
LAYOUTS := $(CELLS:%=build/layout/%.mag)

.PHONY: all views netlists layouts test signoff clean
.DELETE_ON_ERROR:
.SECONDARY:

all: views

views: netlists layouts

netlists: $(NETLISTS)

layouts: $(LAYOUTS)

# sized schematic copies and layout parameters
build/xschem/%.sch build/layout/%_sizes.tcl &: sizes/%.toml xschem/%.sch $(wildcard aloe_sizer/*.py)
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

test:
	$(PYTHON) -m pytest -q

signoff: views
	signoff run signoff/scf_bump.toml

clean:
	rm -rf build
