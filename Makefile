# ---------------------------------------------------------------------------
# Makefile  Main job and tests of egret-aging
# ---------------------------------------------------------------------------

PYTHON  ?= python3
CORNER  ?= tt
LAW     ?= law1
CELLS   ?= sky130_fd_sc_hd__a21boi_1 sky130_fd_sc_hd__nor3_4 sky130_fd_sc_hd__mux2i_2 \
           sky130_fd_sc_hd__ha_2 sky130_fd_sc_hd__dfrtp_1
# the per-edge scaling check is built for combinational bins only
COMBINATIONAL_BINS ?= sky130_fd_sc_hd__a21boi_1_b006 sky130_fd_sc_hd__a21boi_1_b336 \
           sky130_fd_sc_hd__nor3_4_b300 sky130_fd_sc_hd__nor3_4_b330 \
           sky130_fd_sc_hd__mux2i_2_b333 sky130_fd_sc_hd__ha_2_b33
SEQUENTIAL_BINS ?= sky130_fd_sc_hd__dfrtp_1_b36 sky130_fd_sc_hd__dfrtp_1_b35
BINS    ?= $(COMBINATIONAL_BINS) $(SEQUENTIAL_BINS)
REBUILT ?= sky130_fd_sc_hd__a21boi_1
REBUILT_BIN ?= sky130_fd_sc_hd__a21boi_1_b336
# shift table of LAW; empty takes the law's committed table
SHIFT_TABLE ?=

export PYTHONPATH := $(CURDIR)
export OMP_NUM_THREADS := 1

# A PYTHON given on the command line or in the environment goes first on PATH,
# because the sign-off runs python3 by name and must get the same interpreter.
ifneq ($(origin PYTHON),file)
PYTHON_DIR := $(dir $(shell command -v $(PYTHON)))
ifneq ($(PYTHON_DIR),)
export PATH := $(abspath $(PYTHON_DIR)):$(PATH)
endif
endif

PIP   := $(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore
TIMED := $(PYTHON) -m egret.timed
AGED_OPTIONS := --corner $(CORNER) --law $(LAW) $(if $(SHIFT_TABLE),--shift-table $(SHIFT_TABLE))
FRESH_TABLES := build/$(CORNER)/c/fresh/tables
FRESH_LIB    := build/lib/$(CORNER)/c/fresh
AGED_TABLES  := build/$(CORNER)/c/$(LAW)/tables
AGED_LIB     := build/lib/$(CORNER)/c/$(LAW)/aged
RECORDS      := lib/$(CORNER)/$(LAW)/delta
# a bin without a record keeps every arc, and the ageing-shift check then fails on it
leave_out     = $$(test -f $(RECORDS)/$(1).json && echo --leave-out $(RECORDS)/$(1).json)

.PHONY: all install install-test tools extract tables liberty aged-netlists aged-tables aged-liberty samples grids \
        invariants sampling constraints centres delta devices bench test rebuild signoff mapping proof pending

# main job
all: install samples invariants sampling constraints centres delta devices

# Python packages of the main job, and of the tests with patch for the planted faults
install:
	$(PIP) -r requirements.txt

install-test:
	@command -v patch >/dev/null || { apt-get update -qq && \
	  DEBIAN_FRONTEND=noninteractive apt-get install -y -qq patch; }
	$(PIP) -r requirements.txt -r requirements-test.txt
	@test "$$(python3 -c 'import sys; print(sys.prefix)')" = "$$($(PYTHON) -c 'import sys; print(sys.prefix)')" || \
	  { echo "python3 on PATH is not $(PYTHON), which the sign-off needs" >&2; exit 1; }

tools: install
	$(PYTHON) -m egret.tools

extract: tools
	$(PYTHON) -m egret.extract

tables: extract
	$(PYTHON) -m egret.characterise tables $(CELLS) --corner $(CORNER)

liberty: tables
	for cell in $(CELLS); do \
	  $(PYTHON) -m egret.liberty $(FRESH_TABLES)/$$cell.json $(FRESH_LIB)/$$cell.lib || exit 1; \
	done

aged-netlists: extract
	$(PYTHON) -m egret.aged.netlist $(BINS) $(AGED_OPTIONS)

aged-tables: aged-netlists
	$(PYTHON) -m egret.characterise tables $(BINS) --corner $(CORNER) --law $(LAW)

# each bin's ageing-shift record names the arcs that leave its Liberty
aged-liberty: aged-tables
	for bin in $(BINS); do \
	  $(PYTHON) -m egret.liberty $(AGED_TABLES)/$$bin.json $(AGED_LIB)/$$bin.lib $(call leave_out,$$bin) || exit 1; \
	done

# committed samples are generated files: tables and Liberty
samples: liberty aged-liberty
	for cell in $(CELLS); do \
	  cp $(FRESH_TABLES)/$$cell.json lib/$(CORNER)/fresh/$$cell.json && \
	  cp $(FRESH_LIB)/$$cell.lib lib/$(CORNER)/fresh/$$cell.lib || exit 1; \
	done
	mkdir -p lib/$(CORNER)/$(LAW)
	for bin in $(BINS); do \
	  cp $(AGED_TABLES)/$$bin.json lib/$(CORNER)/$(LAW)/$$bin.json && \
	  cp $(AGED_LIB)/$$bin.lib lib/$(CORNER)/$(LAW)/$$bin.lib || exit 1; \
	done

# every entry of every committed bin; rewrites reports/aged.rst
invariants: samples
	$(PYTHON) -m egret.aged.invariants $(AGED_OPTIONS) --zero $(REBUILT_BIN) --monotonic $(COMBINATIONAL_BINS) --points all \
	  --whole --report reports/aged.rst

# one entry on the grid (gated) and one between points (listed) of each constraint table of the
# committed flip-flop files against a dense bisection; CI runs the entries on the grid of the fresh file
constraints: samples
	for name in lib/$(CORNER)/fresh/sky130_fd_sc_hd__dfrtp_1 $(foreach bin,$(SEQUENTIAL_BINS),lib/$(CORNER)/$(LAW)/$(bin)); do \
	  $(PYTHON) -m egret.characterise.constraint_check $$name.json || exit 1; \
	done

# committed fresh tables against ngspice at every grid cell centre, to 2.5% or 1 ps
centres: samples
	$(PYTHON) -m egret.characterise.centres $(CELLS) --corner $(CORNER)

# ageing change of every committed bin against ngspice at every interval centre; rewrites reports/delta.rst
delta: samples
	$(PYTHON) -m egret.aged.delta $(BINS) $(AGED_OPTIONS) --points all --record --report reports/delta.rst
	for bin in $(BINS); do \
	  $(PYTHON) -m egret.liberty $(AGED_TABLES)/$$bin.json $(AGED_LIB)/$$bin.lib $(call leave_out,$$bin) && \
	  cp $(AGED_LIB)/$$bin.lib lib/$(CORNER)/$(LAW)/$$bin.lib || exit 1; \
	done

# device tables of every geometry, their checks against ngspice and the table DC operating point of
# every cell, view and one bin a cell; rewrites sections 1 and 2 of reports/solver.rst
devices: aged-netlists
	$(PYTHON) -m egret.devices sample --corner $(CORNER)
	$(PYTHON) -m egret.devices.table_check --corner $(CORNER) --report reports/solver.rst
	$(PYTHON) -m egret.devices.operating --corner $(CORNER) --report reports/solver.rst

# evaluation time and table memory, a benchmark on one core; rewrites section 3 of reports/solver.rst
bench: devices
	$(PYTHON) -m egret.devices.bench --corner $(CORNER) --report reports/solver.rst

# gate probabilities of the flip-flop bins; rewrites reports/sampling.rst
sampling: extract
	$(PYTHON) -m egret.aged.sampling $(SEQUENTIAL_BINS) $(AGED_OPTIONS)

# grid refinement against ngspice and the ageing change of the bins; rewrites lib/CORNER/grids.json
# nor3_4 and dfrtp_1 are refined on the fresh cell alone (doc/design.rst section 4)
GRID_BINS ?= sky130_fd_sc_hd__a21boi_1_b006 sky130_fd_sc_hd__a21boi_1_b336 \
           sky130_fd_sc_hd__mux2i_2_b333 sky130_fd_sc_hd__ha_2_b33
grids: aged-netlists
	$(PYTHON) -m egret.characterise grids $(CELLS) --corner $(CORNER) --law $(LAW) --bins $(GRID_BINS)

# tests and the CI flow
test: install-test
	$(TIMED) tools -- $(MAKE) --no-print-directory tools
	$(TIMED) extraction -- $(PYTHON) -m egret.extract
	$(TIMED) aged-netlists -- $(PYTHON) -m egret.aged.netlist $(BINS) $(AGED_OPTIONS)
	$(TIMED) unit-tests -- $(PYTHON) -m pytest -q tests
	$(TIMED) shift-proof -- $(MAKE) --no-print-directory proof
	$(TIMED) rebuild -- $(MAKE) --no-print-directory rebuild
	$(TIMED) constraint-check -- $(PYTHON) -m egret.characterise.constraint_check \
	  lib/$(CORNER)/fresh/sky130_fd_sc_hd__dfrtp_1.json --entries grid
	$(TIMED) invariants -- $(PYTHON) -m egret.aged.invariants $(AGED_OPTIONS) --zero $(REBUILT_BIN) --monotonic $(COMBINATIONAL_BINS) \
	  --points sample --whole
	$(TIMED) delta-check -- $(PYTHON) -m egret.aged.delta $(BINS) $(AGED_OPTIONS) --points sample
	$(TIMED) device-tables -- $(PYTHON) -m egret.devices sample --corner $(CORNER) --served
	$(TIMED) table-check -- $(PYTHON) -m egret.devices.table_check --corner $(CORNER) --served
	$(TIMED) dc-check -- $(PYTHON) -m egret.devices.operating --corner $(CORNER) --served
	$(TIMED) timing-groups -- $(PYTHON) -m egret.liberty.check lib/$(CORNER)/fresh/*.lib lib/$(CORNER)/$(LAW)/*.lib
	$(TIMED) mapping -- $(MAKE) --no-print-directory mapping
	$(TIMED) signoff-fresh -- signoff run signoff/fresh.toml
	$(TIMED) signoff-aged -- signoff run signoff/aged.toml
	$(MAKE) --no-print-directory pending

rebuild:
	$(PYTHON) -m egret.characterise tables $(REBUILT) --corner $(CORNER) --job rebuild
	$(PYTHON) -m egret.liberty $(FRESH_TABLES)/$(REBUILT).json $(FRESH_LIB)/$(REBUILT).lib
	$(PYTHON) -m egret.characterise tables $(REBUILT_BIN) --corner $(CORNER) --law $(LAW) --job rebuild
	$(PYTHON) -m egret.liberty $(AGED_TABLES)/$(REBUILT_BIN).json $(AGED_LIB)/$(REBUILT_BIN).lib \
	  $(call leave_out,$(REBUILT_BIN))

# acc4 on the fresh cells and on the aged bins of its uses
mapping:
	$(PYTHON) -m egret.mapping --fresh
	$(PYTHON) -m egret.mapping --aged $(LAW)

proof:
	$(PYTHON) -m egret.aged proof $(foreach bin,$(BINS),build/$(CORNER)/c/$(LAW)/aged/$(bin).json)

signoff:
	signoff run signoff/fresh.toml
	signoff run signoff/aged.toml

pending:
	@echo "---- signoff/pending ----"
	@cat signoff/pending
