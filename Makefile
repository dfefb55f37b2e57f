# ============================================================================
# Makefile     gainbridge build, sign-off and tests
# ============================================================================

PYTHON  ?= python3.11
SIGNOFF ?= signoff
VENV    := build/venv
PY      := $(VENV)/bin/python

CELLS   := switch_n switch_p
PARAMS  := cells/switches/params.toml
LIBRARY := $(wildcard gainbridge/*.py gainbridge/layout/*.py)
GDS     := $(CELLS:%=build/gds/%.gds)
SPICE   := $(CELLS:%=build/spice/%.spice)

.PHONY: all layout signoff test lock-refresh clean

all: signoff

# ---------------------------------------------------------------- python

$(VENV)/ready: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

# ---------------------------------------------------------------- layouts and schematics

layout: $(GDS) $(SPICE)

build/gds/%.gds build/spice/%.spice &: layout/%.py $(PARAMS) $(LIBRARY) | $(VENV)/ready
	$(PY) layout/$*.py --params $(PARAMS) --gds build/gds/$*.gds --spice build/spice/$*.spice

# ---------------------------------------------------------------- sign-off

signoff: layout
	$(SIGNOFF) run signoff/bridge.toml

# ---------------------------------------------------------------- tests

test: | $(VENV)/ready
	$(PY) -m pytest -q

# ---------------------------------------------------------------- upkeep

# Refreshes the locked specification from the shared lock; never run by CI.
lock-refresh:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build spec
