# ---------------------------------------------------------------------------
# Makefile  Main job and tests of egret-aging
# ---------------------------------------------------------------------------

PYTHON  ?= python3
CORNER  ?= tt
LAW     ?= law1
CELLS   ?= sky130_fd_sc_hd__a21boi_1 sky130_fd_sc_hd__nor3_4
BINS    ?= sky130_fd_sc_hd__a21boi_1_b006 sky130_fd_sc_hd__a21boi_1_b336 \
           sky130_fd_sc_hd__nor3_4_b300 sky130_fd_sc_hd__nor3_4_b330
REBUILT ?= sky130_fd_sc_hd__a21boi_1
REBUILT_BIN ?= sky130_fd_sc_hd__a21boi_1_b336

export PYTHONPATH := $(CURDIR)
export OMP_NUM_THREADS := 1
TIMED := $(PYTHON) -m egret.timed
FRESH_TABLES := build/$(CORNER)/c/fresh/tables
FRESH_LIB    := build/lib/$(CORNER)/c/fresh
AGED_TABLES  := build/$(CORNER)/c/$(LAW)/tables
AGED_LIB     := build/lib/$(CORNER)/c/$(LAW)/aged

.PHONY: all tools extract tables liberty aged-netlists aged-tables aged-liberty samples grids \
        invariants test rebuild signoff mapping proof pending

# main job
all: samples invariants

tools:
	$(PYTHON) -m egret.tools

extract: tools
	$(PYTHON) -m egret.extract

tables: extract
	$(PYTHON) -m egret.characterise tables $(CELLS)

liberty: tables
	for cell in $(CELLS); do \
	  $(PYTHON) -m egret.liberty $(FRESH_TABLES)/$$cell.json $(FRESH_LIB)/$$cell.lib || exit 1; \
	done

aged-netlists: extract
	$(PYTHON) -m egret.aged.netlist $(BINS) --law $(LAW)

aged-tables: aged-netlists
	$(PYTHON) -m egret.characterise tables $(BINS) --law $(LAW)

aged-liberty: aged-tables
	for bin in $(BINS); do \
	  $(PYTHON) -m egret.liberty $(AGED_TABLES)/$$bin.json $(AGED_LIB)/$$bin.lib || exit 1; \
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
	$(PYTHON) -m egret.aged.invariants --zero $(REBUILT_BIN) --monotonic $(BINS) --points all \
	  --whole --report reports/aged.rst

# grid refinement against ngspice; rewrites lib/CORNER/grids.json
grids: extract
	$(PYTHON) -m egret.characterise grids $(CELLS)

# tests and the CI flow
test:
	$(TIMED) tools -- $(MAKE) --no-print-directory tools
	$(TIMED) extraction -- $(PYTHON) -m egret.extract
	$(TIMED) aged-netlists -- $(PYTHON) -m egret.aged.netlist $(BINS) --law $(LAW)
	$(TIMED) unit-tests -- $(PYTHON) -m pytest -q tests
	$(TIMED) shift-proof -- $(MAKE) --no-print-directory proof
	$(TIMED) rebuild -- $(MAKE) --no-print-directory rebuild
	$(TIMED) invariants -- $(PYTHON) -m egret.aged.invariants --zero $(REBUILT_BIN) --monotonic $(BINS) \
	  --points sample --whole
	$(TIMED) mapping -- $(MAKE) --no-print-directory mapping
	$(TIMED) signoff-fresh -- signoff run signoff/fresh.toml
	$(TIMED) signoff-aged -- signoff run signoff/aged.toml
	$(MAKE) --no-print-directory pending

rebuild:
	$(PYTHON) -m egret.characterise tables $(REBUILT) --job rebuild
	$(PYTHON) -m egret.liberty $(FRESH_TABLES)/$(REBUILT).json $(FRESH_LIB)/$(REBUILT).lib
	$(PYTHON) -m egret.characterise tables $(REBUILT_BIN) --law $(LAW) --job rebuild
	$(PYTHON) -m egret.liberty $(AGED_TABLES)/$(REBUILT_BIN).json $(AGED_LIB)/$(REBUILT_BIN).lib

# cmp4 on the fresh cells and on the aged bins of its NAND2, NOR2 and NOT uses
AGED_GATES := NAND2=sky130_fd_sc_hd__a21boi_1_b336 NOR2=sky130_fd_sc_hd__nor3_4_b330 NOT=sky130_fd_sc_hd__nor3_4_b300
mapping:
	$(PYTHON) -m egret.mapping --fresh
	$(PYTHON) -m egret.mapping --out build/design/$(LAW) \
	  $(foreach gate,$(AGED_GATES),--gate $(gate) --lib lib/$(CORNER)/$(LAW)/$(lastword $(subst =, ,$(gate))).lib)

proof:
	$(PYTHON) -m egret.aged proof $(foreach bin,$(BINS),build/$(CORNER)/c/$(LAW)/aged/$(bin).json)

signoff:
	signoff run signoff/fresh.toml
	signoff run signoff/aged.toml

pending:
	@echo "---- signoff/pending ----"
	@cat signoff/pending
