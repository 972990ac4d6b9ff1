BASE_PYTHON ?= python3
VENV = .venv
PYTHON = $(VENV)/bin/python
SIGNOFF ?= signoff
CONFIGS = signoff/primitives.toml
SAMPLES = mirror_n4 mirror_p2 row_p2 row_n3
GDS = $(SAMPLES:%=build/gds/%.gds)
SOURCES = $(wildcard mesabias/*.py mesabias/primitives/*.py)
PYTEST_ARGS ?=

# bench scripts that signoff starts as python3 take the environment's interpreter
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all venv gds check test pytest signoff sizing clean

all: venv gds

venv: $(VENV)/stamp

$(VENV)/stamp: pyproject.toml
	$(BASE_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e ".[test]"
	touch $@

gds: $(GDS)

build/gds/%.gds: $(SOURCES) | $(VENV)/stamp
	$(PYTHON) -m mesabias.samples build/gds $*

check: gds
	$(PYTHON) -m mesabias.checks.ring $(GDS)

pytest: venv
	$(PYTHON) -m pytest -q $(PYTEST_ARGS)

test: all pytest check signoff

signoff: all
	@for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

sizing: venv
	$(PYTHON) -m mesabias.sizing

clean:
	rm -rf build spec
