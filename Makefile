# ==============================================================================
# Makefile    Build, test and sign off the safebody library
# ==============================================================================

PYTHON_BASE ?= python3
VENV        := .venv
PYTHON      := $(VENV)/bin/python
TIMED       := tools/timed
CELLS_DIR   := build/cells
LIB_DIR     := build/lib
MODEL_DIR   := build/model
CORNERS     := tt_027C,ss_m40C
CELL_NAMES  := safebody__inv_1 safebody__xor2_1 safebody__xnor2_1 safebody__gt1_1 safebody__tap_1
BLOCK_DIR   := build/block
BLOCK_TOP   := safebody_comparator16
BLOCK_SDC   := block/comparator.sdc
KIT         := $(PDK_ROOT)/$(PDK)
TECH_LEF    := $(KIT)/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
RC_RULES    := $(KIT)/libs.tech/openlane/rules.openrcx.$(PDK).nom.calibre

# The tree's own source is imported, never an installed copy, so that a
# fault planted in a copy of the project builds from that copy.
RUN_PYTHON  := PYTHONPATH=src $(PYTHON)
SAFEBODY    := $(RUN_PYTHON) -m safebody.cli

.PHONY: lib cells extracted liberty fit model-doc history views netlist block timing path corners test signoff \
        check clean

# ------------------------------------------------------------------------------
# Library
# ------------------------------------------------------------------------------

lib: $(VENV)/installed cells extracted liberty fit

$(VENV)/installed: pyproject.toml
	$(TIMED) install sh -c '$(PYTHON_BASE) -m venv $(VENV) && \
	    $(PYTHON) -m pip install --quiet --disable-pip-version-check -e ".[test]"'
	touch $@

cells: $(VENV)/installed
	$(TIMED) cells sh -c '$(SAFEBODY) gen inv --drive 1 --corners none --out $(CELLS_DIR) && \
	    $(SAFEBODY) gen xor2 --drive 1 --corners none --out $(CELLS_DIR) && \
	    $(SAFEBODY) gen xnor2 --drive 1 --corners none --out $(CELLS_DIR) && \
	    $(SAFEBODY) gen gt1 --drive 1 --corners none --out $(CELLS_DIR) && \
	    $(SAFEBODY) gen tap --corners none --out $(CELLS_DIR)'

# The netlists that signoff's own checks simulate, and characterisation
extracted: cells
	$(TIMED) extract signoff extract signoff/safebody.toml $(CELL_NAMES)

liberty: extracted
	$(TIMED) char env $(SAFEBODY) char --corners $(CORNERS) --out $(LIB_DIR)

# Subthreshold parameters of each device and corner, for the model's benches
fit: $(VENV)/installed
	$(TIMED) fit env $(SAFEBODY) fit --out $(MODEL_DIR)/fit.csv

# Tables and figures of the model's datasheet, committed in doc/model
model-doc: fit
	$(TIMED) model-doc env $(RUN_PYTHON) tools/model_doc.py

# Late derates for the block's static timing, from the history bench run by
# hand at each corner; signoff runs the same bench for the history row
history: liberty
	$(TIMED) history sh -c 'for corner in tt_027C ss_m40C; do \
	    $(RUN_PYTHON) benches/history.py --corner $$corner || exit 1; done'

# Committed views, compared with rebuilt ones by signoff's rebuilt check
views: lib
	cp $(CELLS_DIR)/*.lef lef/
	cp $(CELLS_DIR)/*.cdl cdl/
	cp $(CELLS_DIR)/*.v verilog/
	cp $(LIB_DIR)/*.lib $(LIB_DIR)/*.body.csv $(LIB_DIR)/*.checks.csv lib/
	cp $(MODEL_DIR)/fit.csv doc/model/

# ------------------------------------------------------------------------------
# Comparator block
# ------------------------------------------------------------------------------

# Structural Verilog, its proof against the function and its vectors
netlist: cells
	$(TIMED) netlist sh -c '$(RUN_PYTHON) block/comparator.py --out $(BLOCK_DIR) && \
	    $(RUN_PYTHON) block/prove.py --netlist $(BLOCK_DIR)/comparator.v --cells $(CELLS_DIR) && \
	    $(RUN_PYTHON) block/simulate.py --netlist $(BLOCK_DIR)/comparator.v --cells $(CELLS_DIR)'

# Placement and routing in OpenROAD, then the GDS with the cells' layouts
block: netlist
	$(TIMED) route env BLOCK_TOP=$(BLOCK_TOP) BLOCK_NETLIST=$(BLOCK_DIR)/comparator.v BLOCK_CELLS=$(CELLS_DIR) \
	    BLOCK_OUT=$(BLOCK_DIR) BLOCK_TECH_LEF=$(TECH_LEF) BLOCK_RC_RULES=$(RC_RULES) \
	    openroad -exit -no_init block/flow.tcl
	$(TIMED) stream klayout -b -r block/stream.py -rd def=$(BLOCK_DIR)/$(BLOCK_TOP).def \
	    -rd lefs="$(TECH_LEF) $(CELLS_DIR)/safebody_site.lef $(wildcard $(CELLS_DIR)/safebody__*.lef)" \
	    -rd layouts="$(wildcard $(CELLS_DIR)/safebody__*.gds)" -rd map=block/sky130.map \
	    -rd top=$(BLOCK_TOP) -rd out=$(BLOCK_DIR)/$(BLOCK_TOP).gds

# Worst paths at each corner, without and with the history derates
timing: block history
	$(TIMED) timing env $(RUN_PYTHON) block/timing.py --top $(BLOCK_TOP) --sdc $(BLOCK_SDC) \
	    --block $(BLOCK_DIR) --corners $(CORNERS)

# The critical path's cells in ngspice against both figures at ss_m40C
path: timing
	$(TIMED) path env $(RUN_PYTHON) benches/path.py --corner ss_m40C

# ------------------------------------------------------------------------------
# Corner study
# ------------------------------------------------------------------------------

# The kit comparison at both corners, run by hand as signoff runs it for the
# kit rows, and the table of the datasheet's corner study from it, the
# history bench and the characterisation runs
corners: history
	$(TIMED) kit sh -c 'for corner in tt_027C ss_m40C; do \
	    $(RUN_PYTHON) benches/kit.py --corner $$corner || exit 1; done'
	$(TIMED) corners env $(RUN_PYTHON) tools/corners.py

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

test: lib
	$(TIMED) test env $(RUN_PYTHON) -m pytest -q -p no:cacheprovider

signoff: lib block
	$(TIMED) signoff signoff run signoff/safebody.toml

check: test path corners signoff

clean:
	rm -rf build
