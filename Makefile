BASE_PYTHON ?= python3
VENV = .venv
PYTHON = $(VENV)/bin/python
SIGNOFF ?= signoff
CONFIGS = signoff/primitives.toml signoff/iref.toml
SAMPLES = mirror_n4 mirror_p2 row_p2 row_n3 pair_ota pair_core mirror_k res_ratio cap_ratio cap_over_row iref_switches \
	iref_capacitors iref_resistor iref_ota iref_mirror
GDS = $(SAMPLES:%=build/gds/%.gds) build/gds/iref.gds
SOURCES = $(wildcard mesabias/*.py mesabias/primitives/*.py mesabias/blocks/*.py) cells/iref/iref.spice
PYTEST_ARGS ?=

# bench scripts that signoff starts as python3 take the environment's interpreter
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all venv gds netlists cosim check antenna test pytest signoff sizing operating trim_report pictures clean

all: venv gds netlists cosim

venv: $(VENV)/stamp

$(VENV)/stamp: pyproject.toml
	$(BASE_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e ".[test]"
	touch $@

gds: $(GDS)

# schematics are netlisted by xschem with the kit's rc file; the committed netlist is compared with this one
XSCHEMRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS = iref
netlists: $(CELLS:%=build/xschem/%.spice)

build/xschem/iref.spice: cells/iref/iref.sch
	mkdir -p build/xschem
	xschem -q -x -n -s --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1' -o build/xschem --netlist_filename iref.raw.spice $<
	sed -e '1i * netlisted by xschem from cells/iref/iref.sch (make netlists)' -e '/^\*\* sch_path/d' build/xschem/iref.raw.spice > $@

# the trim register as a d_cosim library, built by Verilator through ngspice's vlnggen script
cosim: build/cosim/trim_register.so

build/cosim/trim_register.so: rtl/trim_register.v mesabias/cosim.py | $(VENV)/stamp
	$(PYTHON) -m mesabias.cosim build/cosim $<

build/gds/%.gds: $(SOURCES) | $(VENV)/stamp
	$(PYTHON) -m mesabias.samples build/gds $*

build/gds/iref.gds: $(SOURCES) | $(VENV)/stamp
	$(PYTHON) -m mesabias.blocks.iref $@

# the ring check holds MOS gates, rhigh bodies and MIM plates in the hole of a ring
RING = mirror_n4 mirror_p2 row_p2 row_n3 pair_ota pair_core mirror_k iref_mirror res_ratio cap_ratio iref_resistor
# cells of several rings, each ring closed on its own
RING_EACH = iref_ota
# the capacitors of cap_over_row, iref_capacitors, iref_switches and iref lie over or beside their rings by design,
# so these rings are held to their gates and rhigh bodies alone
NO_MIM = --kinds gate,rhigh
RING_NO_MIM = cap_over_row iref_capacitors
RING_EACH_NO_MIM = iref_switches
CENTROID = pair_ota pair_core res_ratio cap_ratio iref_resistor

check: gds
	$(PYTHON) -m mesabias.checks.ring $(RING:%=build/gds/%.gds)
	$(PYTHON) -m mesabias.checks.ring $(NO_MIM) $(RING_NO_MIM:%=build/gds/%.gds)
	$(PYTHON) -m mesabias.checks.ring --each $(RING_EACH:%=build/gds/%.gds)
	$(PYTHON) -m mesabias.checks.ring --each $(NO_MIM) $(RING_EACH_NO_MIM:%=build/gds/%.gds)
	$(PYTHON) -m mesabias.checks.centroid $(CENTROID:%=build/gds/%.gds)
	$(PYTHON) -m mesabias.checks.centroid --groups x+tail,y+tail build/gds/iref_ota.gds
	$(PYTHON) -m mesabias.checks.centroid --groups x+vg,y+vg,iout+vg,tail+vg build/gds/iref_mirror.gds
	$(PYTHON) -m mesabias.checks.ring --each $(NO_MIM) build/gds/iref.gds
	$(PYTHON) -m mesabias.checks.centroid --flat --groups mos:x+vg,mos:y+vg,mos:iout+vg,mos:tail+vg build/gds/iref.gds
	$(PYTHON) -m mesabias.checks.centroid --flat --groups mos:vdd+x,mos:src+y build/gds/iref.gds
	$(PYTHON) -m mesabias.checks.centroid --flat --groups x+tail,y+tail build/gds/iref.gds
	@$(MAKE) --no-print-directory antenna

# signoff's drc leaves the antenna rules out, so the kit's antenna deck is run on the top cell here
antenna: build/gds/iref.gds
	$(PYTHON) -m mesabias.checks.antenna build/gds/iref.gds

pytest: venv
	$(PYTHON) -m pytest -q $(PYTEST_ARGS)

test: all pytest check signoff

signoff: all
	@for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

sizing: venv
	$(PYTHON) -m mesabias.sizing

operating: venv
	$(PYTHON) -m mesabias.operating

trim_report: venv
	$(PYTHON) -m mesabias.trim_report

# pictures of the sample cells for doc/primitives.rst
PICTURES = pair_ota pair_core mirror_k res_ratio cap_ratio cap_over_row iref_switches iref_capacitors iref_resistor iref_ota iref_mirror iref
pictures: gds
	$(PYTHON) -m mesabias.pictures doc/pictures $(PICTURES:%=build/gds/%.gds)

clean:
	rm -rf build spec
