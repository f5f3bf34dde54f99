# ==============================================================================
# Makefile    Build, test and sign off the safebody library
# ==============================================================================

PYTHON_BASE ?= python3
VENV        := .venv
PYTHON      := $(VENV)/bin/python
TIMED       := tools/timed
CELLS_DIR   := build/cells
LIB_DIR     := build/lib
CORNERS     := tt_027C,ss_m40C
CELL_NAMES  := safebody__inv_1 safebody__xor2_1 safebody__xnor2_1 safebody__gt1_1 safebody__tap_1

# The tree's own source is imported, never an installed copy, so that a
# fault planted in a copy of the project builds from that copy.
SAFEBODY    := PYTHONPATH=src $(PYTHON) -m safebody.cli

.PHONY: lib cells extracted liberty history views test signoff check clean

# ------------------------------------------------------------------------------
# Library
# ------------------------------------------------------------------------------

lib: $(VENV)/installed cells extracted liberty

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

# The netlists that signoff's own checks simulate, and characterisation
extracted: cells
	$(TIMED) extract signoff extract signoff/safebody.toml $(CELL_NAMES)

liberty: extracted
	$(TIMED) char env $(SAFEBODY) char --corners $(CORNERS) --out $(LIB_DIR)

# Late derates for the block's static timing, from the history bench run by
# hand at each corner; signoff runs the same bench for the history row
history: liberty
	$(TIMED) history sh -c 'for corner in tt_027C ss_m40C; do \
	    PYTHONPATH=src $(PYTHON) benches/history.py --corner $$corner || exit 1; done'

# Committed views, compared with rebuilt ones by signoff's rebuilt check
views: lib
	cp $(CELLS_DIR)/*.lef lef/
	cp $(CELLS_DIR)/*.cdl cdl/
	cp $(CELLS_DIR)/*.v verilog/
	cp $(LIB_DIR)/*.lib $(LIB_DIR)/*.body.csv lib/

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
