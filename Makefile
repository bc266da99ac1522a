VENV ?= .venv
PYTHON := $(VENV)/bin/python
SIGNOFF ?= signoff
CONFIG := signoff/azcomp.toml
PDK_ROOT ?= /opt/pdk
export PDK_ROOT

.PHONY: all build netlist layout signoff test clean handcalc tables pelgrom views delays size

all: signoff

$(VENV)/.installed: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -e ".[test]"
	touch $@

build: layout

netlist: $(VENV)/.installed
	$(PYTHON) -m cavaz build --no-layout

layout: $(VENV)/.installed
	$(PYTHON) -m cavaz build

signoff: build
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" $(SIGNOFF) run $(CONFIG)

test: build design/gmid/.complete
	$(PYTHON) -m pytest -q

handcalc: netlist
	sed 's|@PDK_ROOT@|$(PDK_ROOT)|' doc/stage1_handcalc.sp > build/spice/stage1_handcalc.sp
	cd build/spice && ngspice -b stage1_handcalc.sp | grep -E '^[a-z_]+ += '
	sed 's|@PDK_ROOT@|$(PDK_ROOT)|' doc/preamp_handcalc.sp > build/spice/preamp_handcalc.sp
	cd build/spice && ngspice -b preamp_handcalc.sp | grep -E '^[a-z_0-9]+ += '
	sed 's|@PDK_ROOT@|$(PDK_ROOT)|' doc/preamp_autozero_step.sp > build/spice/preamp_autozero_step.sp
	cd build/spice && ngspice -b preamp_autozero_step.sp | grep -E '^[a-z_0-9]+ += '

clean:
	rm -rf build

views: netlist
	cp build/xschem/azcomp_stage*.sch build/xschem/azcomp_stage*.sym xschem/

delays: $(VENV)/.installed
	$(PYTHON) -m cavaz delays --jobs 2

size: $(VENV)/.installed design/gmid/.complete
	$(PYTHON) -m cavaz size --sizes design/size_start.toml --jobs 6

pelgrom: layout
	$(SIGNOFF) extract $(CONFIG) azcomp_pair
	$(PYTHON) -m cavaz pelgrom --jobs 4

tables: $(VENV)/.installed
	$(PYTHON) -m cavaz tables
	touch design/gmid/.complete

design/gmid/.complete: $(VENV)/.installed cavaz/tables.py cavaz/gmid.py cavaz/templates/gmid_sweep.sp.j2
	$(PYTHON) -m cavaz tables
	touch $@
