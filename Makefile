# ----------------------------------------------------------------------------
# Makefile: utd_sc library build, test and sign-off
# ----------------------------------------------------------------------------

SHELL      := /bin/bash
PDK_ROOT   ?= /opt/pdk
PDK        ?= sky130A
MAGICRC    := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
PYTHON     := .venv/bin/python
HDL_PYTHON := .venv-hdl21/bin/python
CONFIG     := signoff/utd.toml
export PYTHONPATH := $(CURDIR)/src

CELLS      := $(sort $(notdir $(wildcard cells/utd_*)))
CDL        := $(CELLS:%=build/cdl/%.cdl)
MAG        := $(CELLS:%=build/mag/%.mag)
GDS        := $(CELLS:%=build/gds/%.gds)
LEF        := $(CELLS:%=build/lef/%.lef)
STICK_SRC  := $(wildcard src/utd/stick/*.py) tech/rules.toml
SCHEM_SRC  := $(wildcard src/utd/schematic/*.py)

.PHONY: all venvs cdl mag gds lef extract lib verilog block views test unit signoff clean
.DELETE_ON_ERROR:
.SECONDEXPANSION:

all: cdl mag gds lef extract lib verilog block

# ----------------------------------------------------------------------------
# Python environments
# ----------------------------------------------------------------------------

venvs: .venv/done .venv-hdl21/done

.venv/done: requirements/utd.txt
	python3.11 -m venv .venv
	.venv/bin/pip install --quiet --disable-pip-version-check -r $<
	touch $@

.venv-hdl21/done: requirements/hdl21.txt
	python3.11 -m venv .venv-hdl21
	.venv-hdl21/bin/pip install --quiet --disable-pip-version-check -r $<
	touch $@

# ----------------------------------------------------------------------------
# Views
# ----------------------------------------------------------------------------

cdl: $(CDL)
mag: $(MAG)
gds: $(GDS)
lef: $(LEF)

build/cdl/%.cdl: cells/$$*/$$*.py $(SCHEM_SRC) .venv-hdl21/done
	@mkdir -p $(@D)
	$(HDL_PYTHON) -m utd.schematic.export $< -o $@

build/mag/%.mag: cells/$$*/$$*.stick $(STICK_SRC) .venv/done
	@mkdir -p $(@D)
	$(PYTHON) -m utd.stick $< -o $@

build/gds/%.gds: build/mag/%.mag tech/magic/gds.tcl
	@mkdir -p $(@D)
	cd build/mag && CELL=$* TARGET=$(CURDIR)/$@ magic -dnull -noconsole -rcfile $(MAGICRC) \
	    $(CURDIR)/tech/magic/gds.tcl > $(CURDIR)/build/gds/$*.log 2>&1 < /dev/null
	@test -s $@ || { cat build/gds/$*.log; exit 1; }

build/lef/%.lef: build/mag/%.mag tech/magic/lef.tcl
	@mkdir -p $(@D)
	cd build/mag && CELL=$* TARGET=$(CURDIR)/$@.raw magic -dnull -noconsole -rcfile $(MAGICRC) \
	    $(CURDIR)/tech/magic/lef.tcl > $(CURDIR)/build/lef/$*.log 2>&1 < /dev/null
	@test -s $@.raw || { cat build/lef/$*.log; exit 1; }
	{ echo "# $*: written by make lef (Magic lef write) from build/mag/$*.mag"; cat $@.raw; } > $@
	rm -f $@.raw

extract: $(MAG) $(CDL)
	signoff extract $(CONFIG)

lib verilog block:
	@echo "make $@: not built yet; see signoff/pending"

# Committed copies of the generated views
views: cdl mag lef
	@mkdir -p views/cdl views/mag views/lef
	cp $(CDL) views/cdl/
	cp $(MAG) views/mag/
	cp $(LEF) views/lef/

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

unit: venvs
	$(PYTHON) -m pytest -q -p no:cacheprovider tests --ignore=tests/test_schematic.py
	$(HDL_PYTHON) -m pytest -q -p no:cacheprovider tests/test_schematic.py

signoff:
	signoff run $(CONFIG) | tee build/signoff.log; test $${PIPESTATUS[0]} -eq 0

test: unit
	$(MAKE) all
	$(MAKE) signoff
	@echo "signoff/pending:"; cat signoff/pending

clean:
	rm -rf build
