# ==============================================================================
# Makefile    Build, test and sign off the safebody library
# ==============================================================================

PYTHON_BASE ?= python3
VENV        := .venv
PYTHON      := $(VENV)/bin/python
TIMED       := tools/timed
CELLS_DIR   := build/cells

# The tree's own source is imported, never an installed copy, so that a
# fault planted in a copy of the project builds from that copy.
SAFEBODY    := PYTHONPATH=src $(PYTHON) -m safebody.cli

.PHONY: lib cells views test signoff check clean

# ------------------------------------------------------------------------------
# Library
# ------------------------------------------------------------------------------

lib: $(VENV)/installed cells

$(VENV)/installed: pyproject.toml
	$(TIMED) install sh -c '$(PYTHON_BASE) -m venv $(VENV) && \
	    $(PYTHON) -m pip install --quiet --disable-pip-version-check -e ".[test]"'
	touch $@

cells: $(VENV)/installed
	$(TIMED) cells sh -c '$(SAFEBODY) gen inv --drive 1 --out $(CELLS_DIR) && \
	    $(SAFEBODY) gen xor2 --drive 1 --out $(CELLS_DIR) && \
	    $(SAFEBODY) gen xnor2 --drive 1 --out $(CELLS_DIR) && \
	    $(SAFEBODY) gen gt1 --drive 1 --out $(CELLS_DIR) && \
	    $(SAFEBODY) gen tap --out $(CELLS_DIR)'

# Committed views, compared with rebuilt ones by signoff's rebuilt check
views: cells
	cp $(CELLS_DIR)/*.lef lef/
	cp $(CELLS_DIR)/*.cdl cdl/
	cp $(CELLS_DIR)/*.v verilog/

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

test: lib
	$(TIMED) test env PYTHONPATH=src $(PYTHON) -m pytest -q -p no:cacheprovider

signoff: lib
	$(TIMED) signoff signoff run signoff/safebody.toml

check: test signoff

clean:
	rm -rf build
