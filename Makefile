# aloe-sizer build

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# project environment, made by the first target that needs Python
VENV := .venv
PYTHON := $(VENV)/bin/python
ENVIRONMENT := $(VENV)/installed

CELLS := scf_opamp
CELLS += scf_tgate scf_xswitch scf_xswitch_s2 scf_xswitch_hold scf_xswitch_top
CELLS += scf_caparray1 scf_caparray2
SECTIONS := scf_section1 scf_section2
NETLISTS := $(CELLS:%=build/xschem/%.spice) $(SECTIONS:%=build/xschem/%.spice)
LAYOUTS := $(CELLS:%=build/layout/%.mag) $(SECTIONS:%=build/layout/%.mag)

# cells drawn from the schematic and generator of another name, as in aloe_sizer/cells.py
TEMPLATE_scf_xswitch_s2 := scf_xswitchd
TEMPLATE_scf_xswitch_hold := scf_xswitchd
TEMPLATE_scf_xswitch_top := scf_xswitchd
TEMPLATE_scf_caparray1 := scf_caparray
TEMPLATE_scf_caparray2 := scf_caparray
template = $(or $(TEMPLATE_$(1)),$(1))

.PHONY: all env derive place views netlists layouts test signoff checks check-coupling check-ratios check-preset clean
.DELETE_ON_ERROR:
.SECONDARY:
.SECONDEXPANSION:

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

# placement maps of the capacitor arrays, from the committed ratios file
place: $(ENVIRONMENT)
	$(PYTHON) -m aloe_sizer place

views: netlists layouts

netlists: $(NETLISTS)

layouts: $(LAYOUTS)

# sized schematic copies and layout parameters
build/xschem/%.sch build/layout/%_sizes.tcl &: sizes/%.toml xschem/$$(call template,$$*).sch $(wildcard aloe_sizer/*.py) | $(ENVIRONMENT)
	$(PYTHON) -m aloe_sizer apply $< --schematics xschem --output build

# Copy the symbols beside the sized schematics, because xschem looks for a symbol's schematic next
# to it first; each array gets its own copy of the array symbol.
build/xschem/scf_caparray%.sym: xschem/scf_caparray.sym
	mkdir -p build/xschem
	cp $< $@

build/xschem/%.sym: xschem/%.sym
	mkdir -p build/xschem
	cp $< $@

# section schematics from one template, each with its own array
build/xschem/scf_section%.sch: xschem/scf_section.sch
	mkdir -p build/xschem
	sed 's/{scf_caparray\.sym}/{scf_caparray$*.sym}/' $< > $@
	grep -q '{scf_caparray$*.sym}' $@

# a section netlists the sized copies of its cells
SECTION_CELLS := scf_opamp scf_tgate scf_xswitch scf_xswitch_s2 scf_xswitch_hold scf_xswitch_top
SECTION_VIEWS := $(SECTION_CELLS:%=build/xschem/%.sch) $(SECTION_CELLS:%=build/xschem/%.sym)
build/xschem/scf_section1.spice: build/xschem/scf_caparray1.sym build/xschem/scf_caparray1.sch $(SECTION_VIEWS)
build/xschem/scf_section2.spice: build/xschem/scf_caparray2.sym build/xschem/scf_caparray2.sch $(SECTION_VIEWS)

# xschem needs its user folder, and an undo in memory when several netlists start together
build/xschem/%.spice: build/xschem/%.sch xschem/xschemrc
	mkdir -p $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory' -o build/xschem -N $*.spice $<
	grep -q '^\*\*\.subckt $* ' $@

# the generator learns the cell's name from CELL
build/layout/%.mag: build/layout/%_sizes.tcl layout/$$(call template,$$*).tcl layout/lib.tcl
	rm -f $@
	cd build/layout && CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$(call template,$*).tcl </dev/null >$*.magic.log 2>&1 || { tail -20 $*.magic.log; exit 1; }
	test -s $@

# a section places its built cells, so it waits for them
build/layout/scf_section%.mag: layout/scf_section.tcl layout/lib.tcl build/layout/scf_caparray%.mag $(SECTION_CELLS:%=build/layout/%.mag)
	rm -f $@
	cd build/layout && CELL=scf_section$* magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/scf_section.tcl </dev/null >scf_section$*.magic.log 2>&1 || { tail -20 scf_section$*.magic.log; exit 1; }
	test -s $@

test: $(ENVIRONMENT)
	$(PYTHON) -m pytest -q

signoff: views
	signoff run signoff/scf_bump.toml

# own checks of the extracted capacitor arrays and sections, on signoff's extraction
ARRAYS := scf_caparray1 scf_caparray2
EXTRACTED := $(ARRAYS:%=build/extracted/%.spice)
EXTRACTED_SECTIONS := $(SECTIONS:%=build/extracted/%.spice)

checks: check-coupling check-ratios check-preset

$(EXTRACTED) $(EXTRACTED_SECTIONS) &: $(ARRAYS:%=build/layout/%.mag) $(ARRAYS:%=build/xschem/%.spice) \
		$(SECTIONS:%=build/layout/%.mag) $(SECTIONS:%=build/xschem/%.spice)
	signoff extract signoff/scf_bump.toml $(ARRAYS) $(SECTIONS)

check-coupling: $(EXTRACTED) $(EXTRACTED_SECTIONS) | $(ENVIRONMENT)
	$(PYTHON) -m aloe_sizer check coupling $(EXTRACTED) $(EXTRACTED_SECTIONS)

check-ratios: $(EXTRACTED) | $(ENVIRONMENT)
	$(PYTHON) -m aloe_sizer check ratios $(EXTRACTED)

# the preset's error at out from the couplings to its summing node
check-preset: $(EXTRACTED_SECTIONS) | $(ENVIRONMENT)
	$(PYTHON) -m aloe_sizer check coupling --preset $(EXTRACTED_SECTIONS)

clean:
	rm -rf build
