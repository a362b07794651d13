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
CORE_WELLS := build/gds/tw_core_wells.txt
CORE_PEX := build/extracted/tw_core.spice
CORE_NETLIST := build/extracted/tw_core_wells.spice
KIT_KLAYOUT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

# The kit's PCell library writes each preprocessed module into the temporary
# folder under a fixed name and deletes it after loading, so two KLayout runs
# at once (the faults of one configuration) delete each other's files. Each
# run gets a temporary folder of its own, removed when its shell exits.
KLAYOUT := scratch=$$(mktemp -d) && trap 'rm -rf "$$scratch"' EXIT && \
           TMPDIR=$$scratch KLAYOUT_PATH=$(KIT_KLAYOUT) klayout -zz

# klayout is pinned to the Python module that the machine's KLayout carries
VENV_PACKAGES := pytest klayout==0.30.12

.PHONY: all build stimulus rtl gds wells png venv unit rules signoff check tt bench logic reset flow crossings fault-repeats bias-mismatch offset-large plotvenv plots clean
.PHONY: blocks bias-gds bias-pex bias-rules thresholds-gds thresholds-pex thresholds-rules

all: build

# ---------------------------------------------------------------- build
build: stimulus rtl gds wells blocks

SELECT_WALKS := benches/select_lo_stimulus.inc benches/select_hi_stimulus.inc
SELECT_JUMPS := benches/select_lo_jumps_stimulus.inc benches/select_hi_jumps_stimulus.inc

stimulus: benches/staircase_stimulus.inc benches/top_stimulus.inc benches/top_blocks.inc \
          $(SELECT_WALKS) $(SELECT_JUMPS)

benches/staircase_stimulus.inc: python/twbench/staircase.py
	PYTHONPATH=python $(PYTHON) -m twbench.staircase --stimulus $@

benches/top_stimulus.inc: python/twbench/top.py
	PYTHONPATH=python $(PYTHON) -m twbench.top --stimulus $@

$(SELECT_WALKS): benches/select_%_stimulus.inc: python/twbench/select_change.py
	PYTHONPATH=python $(PYTHON) -m twbench.select_change --moved $* --stimulus $@

$(SELECT_JUMPS): benches/select_%_jumps_stimulus.inc: python/twbench/select_change.py
	PYTHONPATH=python $(PYTHON) -m twbench.select_change --moved $* --sequence jumps --stimulus $@

# The top bench places the body of tw_top at its own top level, where
# ngspice's .probe can reach the supply pin of each block.
benches/top_blocks.inc: analog/tw_top.sp python/twbench/top.py
	PYTHONPATH=python $(PYTHON) -m twbench.top --blocks $@

rtl: build/rtl/tw_debounce.vvp

# The top bench runs the RTL in ngspice through a wrapper with one-bit ports.
# The debounce's clock gate is the kit's cell, so the kit's cell models are
# compiled with it, and their warnings about conditional timing arcs go to
# a log.
CELL_VERILOG := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog

build/rtl/tw_debounce.vvp: rtl/tw_debounce.sv benches/debounce_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -s tw_debounce_cosim -o $@ benches/debounce_cosim.sv rtl/tw_debounce.sv \
	    $(CELL_VERILOG)/sg13g2_udp.v $(CELL_VERILOG)/sg13g2_stdcell.v > build/rtl/tw_debounce.log 2>&1 \
	    || { grep -v 'ifnone with an edge' build/rtl/tw_debounce.log; exit 1; }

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

# The layout script writes the record of the input wells beside the GDS.
$(CORE_GDS) $(CORE_WELLS) &: layout/tw_core.py layout/drawing.py
	$(KLAYOUT) -r layout/tw_core.py

# Magic's netlist of the core with the junctions of the input wells, which
# its rules leave out. signoff/tw_core.toml simulates this netlist.
wells: $(CORE_NETLIST)

$(CORE_PEX): $(CORE_GDS) $(wildcard analog/*.sp) signoff/tw_core.toml
	signoff extract signoff/tw_core.toml tw_core -D core_netlist=

$(CORE_NETLIST): $(CORE_PEX) $(CORE_WELLS) python/twlayout/wells.py
	PYTHONPATH=python $(PYTHON) -m twlayout.wells $(CORE_PEX) $(CORE_WELLS) -o $@

# The pictures in doc/ are generated and committed.
png: gds bias-gds thresholds-gds
	$(KLAYOUT) -rd cell=tw_core -rd height=760 -r layout/picture.py
	$(KLAYOUT) -rd cell=tw_bias -rd height=170 -r layout/picture.py
	$(KLAYOUT) -rd cell=tw_thresholds -rd height=500 -r layout/picture.py

# LU.b and the wide-metal spacing, measured by the project's own script
rules: venv gds bias-rules thresholds-rules
	PYTHONPATH=python $(VENV)/bin/python -m twlayout.rules $(CORE_GDS) --top tw_core

# ---------------------------------------------------------------- bias and thresholds layout
# Each block has its own configuration, which extracts it with Magic's
# capacitance alone.
BIAS_GDS       := build/gds/tw_bias.gds
BIAS_PEX       := build/extracted/tw_bias.spice
THRESHOLDS_GDS := build/gds/tw_thresholds.gds
THRESHOLDS_PEX := build/extracted/tw_thresholds.spice

blocks: bias-pex thresholds-pex

bias-gds: $(BIAS_GDS)

$(BIAS_GDS): layout/tw_bias.py layout/drawing.py
	$(KLAYOUT) -r layout/tw_bias.py

bias-pex: $(BIAS_PEX)

$(BIAS_PEX): $(BIAS_GDS) analog/tw_bias.sp signoff/tw_bias.toml
	signoff extract signoff/tw_bias.toml tw_bias

bias-rules: venv bias-gds
	PYTHONPATH=python $(VENV)/bin/python -m twlayout.rules $(BIAS_GDS) --top tw_bias

thresholds-gds: $(THRESHOLDS_GDS)

$(THRESHOLDS_GDS): layout/tw_thresholds.py layout/drawing.py
	$(KLAYOUT) -r layout/tw_thresholds.py

thresholds-pex: $(THRESHOLDS_PEX)

$(THRESHOLDS_PEX): $(THRESHOLDS_GDS) analog/tw_thresholds.sp signoff/tw_thresholds.toml
	signoff extract signoff/tw_thresholds.toml tw_thresholds

thresholds-rules: venv thresholds-gds
	PYTHONPATH=python $(VENV)/bin/python -m twlayout.rules $(THRESHOLDS_GDS) --top tw_thresholds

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

# ---------------------------------------------------------------- logic
# The debounce bench around the model, the reset test and the OpenROAD flow,
# each alone. The flow works under build/flow and leaves FLOW_HOME alone.
logic:
	SIGNOFF_DIR=build/logic bash benches/logic/logic.sh

reset:
	SIGNOFF_DIR=build/reset bash benches/logic/reset.sh

flow:
	@bash -c 'TIMEFORMAT="cpu %U s user, %S s system, wall %R s"; time SIGNOFF_DIR=build/flow bash flow/run.sh'

# ---------------------------------------------------------------- crossings
# Once-only runs outside CI, where the ranges cross: slow hot and slow at the
# high supply, fast cold and fast at the low supply, and passives against
# transistors. Every bench runs; the target fails if any of them failed.
CROSSINGS        := ss_cold:temp=105 ss_cold:vdd=1.32 ff_hot:temp=-40 ff_hot:vdd=1.08 ss_res_bcs: ff_res_wcs:
CROSSING_BENCHES := staircase delay top input_current check_preamp check_thresholds check_bias
CROSSING_JOBS    ?= 2

crossings: build
	@failed=0; for crossing in $(CROSSINGS); do \
	    corner=$${crossing%%:*}; at=$${crossing#*:}; \
	    out=build/crossings/$$corner$${at:+_$$at}; \
	    echo "== crossing $$corner $$at"; \
	    signoff sim crossings/crossings.toml $(CROSSING_BENCHES) -j $(CROSSING_JOBS) --corner $$corner $${at:+--at $$at} --out $$out \
	        || failed=1; \
	done; exit $$failed

# ---------------------------------------------------------------- repeated fault checks
# The fault check of every configuration with two or more faults, whose
# builds the sign-off command starts at the same time, run FAULT_REPEATS
# times in a row. FAULT_CONFIGS narrows the list. Each run's output is kept
# in build/fault_repeats, and the target fails if any run failed.
FAULT_REPEATS ?= 10
FAULT_JOBS    ?= $(shell nproc)
FAULT_CONFIGS ?= $(foreach config,$(CONFIGS),$(if $(filter-out 0 1,$(shell grep -c '^\[\[fault\]\]' $(config))),$(config)))

fault-repeats: build
	@mkdir -p build/fault_repeats; failed=0; \
	for config in $(FAULT_CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    for run in $$(seq $(FAULT_REPEATS)); do \
	        log=build/fault_repeats/$$name.$$run.log; \
	        if signoff run $$config --only faults -j $(FAULT_JOBS) > $$log 2>&1; then result=pass; else result=FAIL; failed=1; fi; \
	        found=$$(grep -rl FileNotFoundError $$log build/signoff/$$name | wc -l); \
	        echo "$$name run $$run: $$result, $$found logs with FileNotFoundError, $$(tail -n 1 $$log)"; \
	    done; \
	done; exit $$failed

# ---------------------------------------------------------------- datasheet figures
# Each figure is drawn from the run named on the command line, for example
#   make plots RUN=build/signoff/tetrel_window
# The model, ripple and top runs default to the same sign-off run.
PLOTVENV      := build/plotvenv
PLOT_PACKAGES := matplotlib==3.11.2
RUN           ?= build/signoff/tetrel_window
MODEL_RUN     ?= $(RUN)
RIPPLE_RUN    ?= $(RUN)
TOP_RUN       ?= $(RUN)
PLOT          := PYTHONPATH=python $(PLOTVENV)/bin/python -m twdoc.plots

plotvenv:
	@test -x $(PLOTVENV)/bin/python || $(PYTHON) -m venv $(PLOTVENV)
	@$(PLOTVENV)/bin/python -c "import matplotlib" 2>/dev/null || \
	    $(PLOTVENV)/bin/python -m pip install --quiet --disable-pip-version-check --no-cache-dir $(PLOT_PACKAGES)

plots: plotvenv
	$(PLOT) offset $(RUN) -o doc/offset_sigma.png
	$(PLOT) ripple $(RIPPLE_RUN) -o doc/ripple_phase.png
	$(PLOT) currents $(TOP_RUN) -o doc/supply_current.png
	$(PLOT) delay $(MODEL_RUN) -o doc/model_delay.png

# ---------------------------------------------------------------- bias mismatch
# 300 fixed-seed samples of the extracted bias at each corner, outside CI,
# and the spread of both outputs against IBIAS / 2.
BIAS_CORNERS := tt ss_cold ff_hot
BIAS_SAMPLES := 300
BIAS_JOBS    ?= 3

bias-mismatch: bias-pex
	@failed=0; for corner in $(BIAS_CORNERS); do \
	    echo "== bias mismatch $$corner"; \
	    bash -c 'TIMEFORMAT="cpu %U s user, %S s system, wall %R s"; time signoff sim signoff/tw_bias.toml bias -j $(BIAS_JOBS) --corner '$$corner' --samples $(BIAS_SAMPLES) --out build/bias_mismatch/'$$corner \
	        || failed=1; \
	done; \
	PYTHONPATH=python $(PYTHON) -m twbench.bias_spread --samples $(BIAS_SAMPLES) $(addprefix build/bias_mismatch/,$(BIAS_CORNERS)) \
	    && exit $$failed

# ---------------------------------------------------------------- offset from a large sample
# OFFSET_SAMPLES fixed-seed samples of the offset bench at one common mode of
# each corner, outside CI, with the sigma, mean and processor time of each
# corner in build/offset_large/summary.txt. Sample N runs with seed N, so the
# first 20 are CI's own. The common mode is VDD - 7.5 mV, the highest of
# CI's eight, where the offset tables of the README (section 2) and the
# datasheet (section 5) give the largest sigma at tt, ss_cold and ff_hot
# alike, the sigma rising with the common mode at every corner. Only the
# line of bash's time goes to CORNER.time beside each folder, and the
# messages of signoff stay on the terminal.
OFFSET_CORNERS ?= tt ss_cold ff_hot
OFFSET_CM      := vdd-0.0075
OFFSET_SAMPLES ?= 200
OFFSET_JOBS    ?= $(shell nproc)
OFFSET_OUT     := build/offset_large

offset-large: build
	@mkdir -p $(OFFSET_OUT); failed=0; for corner in $(OFFSET_CORNERS); do \
	    echo "== offset $$corner, $(OFFSET_SAMPLES) samples at cm=$(OFFSET_CM)"; \
	    bash -c 'TIMEFORMAT="%U %S %R"; { time signoff sim signoff/tetrel_window.toml offset -j $(OFFSET_JOBS) --corner '$$corner' --samples $(OFFSET_SAMPLES) --at cm=$(OFFSET_CM) --out $(OFFSET_OUT)/'$$corner' 2>&3; } 3>&2 2>$(OFFSET_OUT)/'$$corner.time \
	        || failed=1; \
	done; \
	PYTHONPATH=python $(PYTHON) -m twbench.offset_spread --samples $(OFFSET_SAMPLES) --summary $(OFFSET_OUT)/summary.txt $(addprefix $(OFFSET_OUT)/,$(OFFSET_CORNERS)) \
	    && exit $$failed

clean:
	rm -rf build
