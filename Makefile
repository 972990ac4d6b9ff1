PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS = signoff/primitives.toml
SAMPLES = mirror_n4 mirror_p2 row_p2 row_n3
GDS = $(SAMPLES:%=build/gds/%.gds)
SOURCES = $(wildcard mesabias/*.py mesabias/primitives/*.py)

.PHONY: all gds check test pytest signoff clean

all: gds

gds: $(GDS)

build/gds/%.gds: $(SOURCES)
	$(PYTHON) -m mesabias.samples build/gds $*

check: gds
	$(PYTHON) -m mesabias.checks.ring $(GDS)

pytest:
	$(PYTHON) -m pytest -q

test: all pytest check signoff

signoff: all
	@for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

clean:
	rm -rf build spec
