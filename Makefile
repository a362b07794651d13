# ----------------------------------------------------------------------------
# Makefile   build, test and sign-off of tetrel-window
# ----------------------------------------------------------------------------

PYTHON   ?= python3
VENV     := build/venv
PYTEST   := $(VENV)/bin/python -m pytest
CONFIGS  := $(wildcard signoff/*.toml)
CONFIGS  := $(filter-out %.limits.toml,$(CONFIGS))
CORNER   ?= tt
CORE_GDS := build/gds/tw_core.gds
KIT_KLAYOUT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

# klayout is pinned to the Python module that the machine's KLayout carries
VENV_PACKAGES := pytest klayout==0.30.12

.PHONY: all build stimulus rtl gds png venv unit rules signoff check tt bench clean

all: build

# ---------------------------------------------------------------- build
build: stimulus rtl gds

stimulus: benches/staircase_stimulus.inc

benches/staircase_stimulus.inc: python/twbench/staircase.py
	PYTHONPATH=python $(PYTHON) -m twbench.staircase --stimulus $@

rtl: build/rtl/tw_debounce.vvp

build/rtl/tw_debounce.vvp: rtl/tw_debounce.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# ---------------------------------------------------------------- tests
# A venv made before klayout joined the list gets it on the next run.
venv:
	@test -x $(VENV)/bin/python || $(PYTHON) -m venv $(VENV)
	@$(VENV)/bin/python -c "import pytest, klayout.db" 2>/dev/null || \
	    $(VENV)/bin/python -m pip install --quiet --disable-pip-version-check --no-cache-dir $(VENV_PACKAGES)

unit: venv build
	PYTHONPATH=python $(PYTEST) -q tests/unit

# ---------------------------------------------------------------- layout
gds: $(CORE_GDS)

$(CORE_GDS): layout/tw_core.py
	KLAYOUT_PATH=$(KIT_KLAYOUT) klayout -zz -r layout/tw_core.py

# The picture in doc/ is generated and committed.
png: gds
	KLAYOUT_PATH=$(KIT_KLAYOUT) klayout -zz -r layout/tw_core_png.py

# LU.b and the wide-metal spacing, measured by the project's own script
rules: venv gds
	PYTHONPATH=python $(VENV)/bin/python -m twlayout.rules $(CORE_GDS) --top tw_core

# ---------------------------------------------------------------- sign-off
signoff: build
	@set -e; for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config; done

check: unit rules signoff
	@echo "== signoff/pending"; cat signoff/pending

# ---------------------------------------------------------------- design
# The whole circuit at one corner, with its decisions and supply current.
tt: build
	signoff sim signoff/tetrel_window.toml top --corner $(CORNER)

# One bench at one corner, with the processor time of all its runs.
bench: build
	@bash -c 'TIMEFORMAT="cpu %U s user, %S s system, wall %R s"; time signoff sim signoff/tetrel_window.toml $(BENCH) --corner $(CORNER) $(SIMFLAGS)'

clean:
	rm -rf build
