# ============================================================================
#  Makefile  Grolen build, benches and sign-off
# ============================================================================

PYTHON  ?= python3
CONFIG  := signoff/grolen.toml
SIM     := signoff sim $(CONFIG)

.PHONY: all install netlists check-netlists layout extract tables nodeset test pytest signoff pending clean

# ----------------------------------------------------------------------------
#  Whole macro at typical
# ----------------------------------------------------------------------------
all: install netlists layout
	$(SIM) read --corner tt
	signoff sim benches/blocks/macro.toml function16 --corner tt

install:
	@$(PYTHON) -c "import numpy, pytest, gdstk, cocotb" 2>/dev/null || $(PYTHON) -m pip install --quiet -r requirements.txt

# ----------------------------------------------------------------------------
#  Generated netlists and stimulus
# ----------------------------------------------------------------------------
netlists:
	$(PYTHON) -m grolen.netlist cells
	$(PYTHON) -m grolen.stimulus benches/stimulus

check-netlists:
	rm -rf build/generated && mkdir -p build/generated/stimulus
	$(PYTHON) -m grolen.netlist build/generated
	$(PYTHON) -m grolen.stimulus build/generated/stimulus
	diff -u cells/column.spice build/generated/column.spice
	diff -u cells/array.spice build/generated/array.spice
	diff -u cells/array_slice.spice build/generated/array_slice.spice
	diff -u cells/grolen_slice.spice build/generated/grolen_slice.spice
	diff -ru benches/stimulus build/generated/stimulus

# ----------------------------------------------------------------------------
#  Drawn critical column
# ----------------------------------------------------------------------------
layout:
	$(PYTHON) layout/column.py build/layout/column.gds
	$(PYTHON) layout/periphery.py build/layout

extract: layout
	signoff extract signoff/column.toml column
	signoff extract signoff/wordline_driver.toml wordline_driver
	signoff extract signoff/row_decoder.toml row_decoder

tables:
	$(PYTHON) -m grolen.tables

nodeset: layout
	$(PYTHON) -m grolen.nodeset

# ----------------------------------------------------------------------------
#  Tests and sign-off
# ----------------------------------------------------------------------------
test: install check-netlists extract pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

pending:
	@echo "---- signoff/pending ----"
	@cat signoff/pending

clean:
	rm -rf build
