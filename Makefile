# ---------------------------------------------------------------------------
# Makefile  Main job and tests of egret-aging
# ---------------------------------------------------------------------------

PYTHON  ?= python3
CORNER  ?= tt
CELLS   ?= sky130_fd_sc_hd__a21boi_1 sky130_fd_sc_hd__nor3_4
REBUILT ?= sky130_fd_sc_hd__a21boi_1

export PYTHONPATH := $(CURDIR)
export OMP_NUM_THREADS := 1
TIMED := $(PYTHON) -m egret.timed

.PHONY: all tools extract tables liberty samples grids test unit rebuild signoff pending

# main job
all: samples

tools:
	$(PYTHON) -m egret.tools

extract: tools
	$(PYTHON) -m egret.extract

tables: extract
	$(PYTHON) -m egret.characterise tables $(CELLS)

liberty: tables
	for cell in $(CELLS); do \
	  $(PYTHON) -m egret.liberty build/$(CORNER)/c/fresh/tables/$$cell.json build/lib/$(CORNER)/c/fresh/$$cell.lib || exit 1; \
	done

# committed samples are generated files: tables and Liberty
samples: liberty
	for cell in $(CELLS); do \
	  cp build/$(CORNER)/c/fresh/tables/$$cell.json lib/$(CORNER)/fresh/$$cell.json && \
	  cp build/lib/$(CORNER)/c/fresh/$$cell.lib lib/$(CORNER)/fresh/$$cell.lib || exit 1; \
	done

# grid refinement against ngspice; rewrites lib/CORNER/grids.json
grids: extract
	$(PYTHON) -m egret.characterise grids $(CELLS)

# tests and the CI flow
test:
	$(TIMED) tools -- $(MAKE) --no-print-directory tools
	$(TIMED) extraction -- $(PYTHON) -m egret.extract
	$(TIMED) unit-tests -- $(PYTHON) -m pytest -q tests
	$(TIMED) rebuild -- $(MAKE) --no-print-directory rebuild
	$(TIMED) signoff-fresh -- $(MAKE) --no-print-directory signoff
	$(MAKE) --no-print-directory pending

rebuild:
	$(PYTHON) -m egret.characterise tables $(REBUILT) --job rebuild
	for cell in $(REBUILT); do \
	  $(PYTHON) -m egret.liberty build/$(CORNER)/c/fresh/tables/$$cell.json build/lib/$(CORNER)/c/fresh/$$cell.lib || exit 1; \
	done

signoff:
	signoff run signoff/fresh.toml

pending:
	@echo "---- signoff/pending ----"
	@cat signoff/pending
