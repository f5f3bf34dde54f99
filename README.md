# safebody

## 1. Library

safebody is a standard-cell library for SKY130 of gate-level body-biased (GLBB) cells, for blocks that run at 0.5 V and must hold timing from -40 to 125 C. Each GLBB cell has a logic sub-circuit whose body pocket, a pwell in its own deep nwell with an nwell ring, is driven by a body-bias generator that follows the output. The Python package `safebody`, built on gdstk, describes each cell once as a topology and writes its GDS, CDL, LEF and Verilog views with its own device primitives and channel router.

The library is characterised at tt_027C and ss_m40C. It fails at the kit's fs section at 27 C and 125 C, where a low output is not held and the comparator's answers are wrong. Neither Liberty corner bounds the delay at the kit's sf and fs sections ("safebody datasheet", section 2.3).

The following cells are built. Every other cell of the plan is listed in `signoff/pending`.

| cell | function | rows | size (um) |
|---|---|---|---|
| safebody__inv_1 | Y = !A, GLBB | 2 | 13.80 by 10.88 |
| safebody__xor2_1 | Y = A ^ B, GLBB | 2 | 21.16 by 10.88 |
| safebody__xnor2_1 | Y = !(A ^ B), GLBB | 2 | 21.16 by 10.88 |
| safebody__gt1_1 | Y = A & !B, GLBB | 2 | 17.48 by 10.88 |
| safebody__tap_1 | substrate tap to VSS, rail nwell tap to VDD | 1 | 0.92 by 5.44 |

## 2. Use

Two commands set up and use a fresh clone. `make lib` installs the package into a virtual environment in `.venv`, builds the layouts and views into `build/cells`, extracts each cell with `signoff extract signoff/safebody.toml` into `build/extracted`, characterises the extracted netlists into one Liberty file for each corner in `build/lib`, and fits the body-bias model's device parameters into `build/model/fit.csv`. `make block` builds, places and routes the comparator block of section 7, and `make corners` runs the corner study of section 5. `make check` runs the unit tests, builds, routes and times the comparator block, runs the corner study, and then runs `signoff run signoff/safebody.toml`. The CI script `.ci/run` calls `make check`.

    make lib block corners
    make check

The package is also used from the shell or from Python.

    safebody gen xor2 --drive 1 --out build/cells
    safebody gen tap --out build/cells
    safebody char --corners tt_027C,ss_m40C
    safebody fit --corners tt_027C,tt_125C

    from safebody import cells
    cells.xor2(drive=1).write("build/cells")

`safebody gen` writes GDS, CDL, LEF and Verilog for each drive, extracts the cells with `signoff extract` into `OUT/extracted`, characterises them and writes one Liberty file for each corner, `safebody_FAMILY_CORNER.lib`, with its two reports of section 3. `Cell.write` does the same for one cell, as `CELL_CORNER.lib`. `--corners` picks the corners, tt_027C and ss_m40C by default, and `--corners none` writes the views alone and says so, as `make lib` does before it characterises the whole library. A drive that does not exist is refused, naming the drives that do, before anything is written. The ngspice runs are kept under the project's `build/char`, so a cell that `make lib` has characterised is not simulated again. A cell must be listed in the [library] of `signoff/safebody.toml` for `signoff extract` to take it.

`make views` copies the built LEF, CDL, Verilog and Liberty views into `lef/`, `cdl/`, `verilog/` and `lib/`, and the fitted table into `doc/model/`, where they are committed and compared with each rebuilt one.

## 3. Liberty

`safebody char` runs the ngspice decks of each cell and corner, with one thread each, in the cell's own folder under `build/char`, over the cores that the process may run on. Each deck includes a copy of the extracted netlist in its folder and the model files of the kit's section for the corner one by one, as signoff's decks do, and each run folder holds the kit's ngspice initialisation, which sets the kit's compatibility mode. A run is kept under the hash of its deck, netlist and initialisation and is repeated only when one of them changed. It prints one progress line for each cell and corner, which gives the bend search's runs and minutes apart.

The tables are NLDM, input slew by output load, with delay at 50% and slew from 10% to 90%. The input is a straight ramp, and every arc starts from the operating point of the vector before its edge, with the body settled. Each input edge is followed by a window of 8 ms, which covers VB's settling at ss_m40C and equals signoff's `step_ns`. The index values of each corner are these.

| corner | input slew (ns) | output load (fF) |
|---|---|---|
| tt_027C | 2, 8, 32, 128, 512 | 7, 14, 28, 56, 112 |
| ss_m40C | 160, 640, 2560, 10240, 40960 | 7, 14, 28, 56, 112 |

A table may bend between two loads. On the fastest and slowest slew rows, every arc is also simulated at the midpoint of each load interval. Where linear interpolation misses a midpoint by more than 5%, the interval is halved four times toward its bend, and a load point is added there with every arc's runs at every slew. The new intervals' midpoints are checked in turn, until none misses or the cell holds 10 loads. A cell with added loads has templates of its own, named after it, and keeps the corner's loads among its own.

Every input state has its leakage. Every input has its charge over swing over the whole window, taken for each side state and edge, the edges that move no output included. Liberty gives the geometric mean of the least and greatest state, which lies within a factor of 1.35 of every state wherever any figure can.

Every arc has its internal energy as the supplies deliver it. It is VDD times VDD's net charge after the edge, less the final state's leakage over the same span, less the load's charge where VDD charges the load. The final leakage is the mean supply current over the window's last 5%. The integral runs only until the rest of the window would change the energy by less than 1%, since at tt_027C the leakage over the whole window is three to four orders above the energy. A run whose energy is still moving in the window's last 5%, or whose final leakage differs from the operating point's by enough to move the energy by 1%, is refused. An output fall may have a negative energy where its final state leaks more than the state before it.

Each corner has two reports beside its Liberty file, which `make views` copies into `lib/`. The following table gives them.

| file | holds |
|---|---|
| safebody_CORNER.body.csv | each arc's energy at every grid point, its edge part to the output's 90% (rise) or 10% (fall) level, its body part, the rest, the BBG's own charge into VB times VDD, which is no part of the energy, and the time from the edge until VB stays within 2% of its swing |
| safebody_CORNER.checks.csv | each cell's added loads, every midpoint that still misses 5%, and each pin's spread over its side states against the factor of 1.35 |

Every unmet row of a checks report stands in `signoff/pending`. The Verilog models' specify delays are those of the tt_027C tables at 8 ns and 14 fF.

## 4. Body-bias model

`safebody fit` sweeps each device of a drive-1 cell in ngspice, one deck for each device and corner at tt_027C, ss_m40C and tt and ss at 125 C, and fits the subthreshold model of "Low voltage digital design exploiting dynamic body biasing techniques", section 2.2.1, by least squares on the logarithm of the current. It writes `build/model/fit.csv`, which `make views` copies to `doc/model/fit.csv`. `safebody.model` predicts each cell's body levels VH and VL in closed form and with a node model that adds the junctions and the logic's leakage, and the delay ratio of a GLBB inverter over its static twin.

Two signoff benches judge the model. `benches/bbg.py` compares VH and VL from the node model and the closed form with the extracted cells' operating points, and `benches/thesis.py` measures the GLBB delay over the static twin's at 0.4 V. By hand, the bbg bench runs at any fitted corner and the thesis bench at tt_027C with any supply.

    PYTHONPATH=src .venv/bin/python benches/bbg.py --corner tt_125C
    PYTHONPATH=src .venv/bin/python benches/thesis.py --corner tt_027C --vdd 0.4
    make model-doc

`make model-doc` writes the tables and figures of `doc/model.rst` into `doc/model/`, where they are committed.

## 5. Comparison with the kit and corner study

`benches/kit.py` simulates every arc of each GLBB cell's extracted netlist beside its kit counterpart from the kit's SPICE library, `sky130_fd_sc_hd.spice`, with the kit cell's wells on the rails, the same supply and the same temperature. xor2_1 and xnor2_1 are judged against sky130_fd_sc_hd__xor2_1 and sky130_fd_sc_hd__xnor2_1, and inv_1 and gt1_1 against sky130_fd_sc_hd__xor2_1, with sky130_fd_sc_hd__inv_1 and sky130_fd_sc_hd__and2b_1 beside them. Each input is a straight ramp at the second slew of the corner's Liberty grid, each output drives 8 fF, and each edge is followed by a window of 50 ms. The energy is measured as Liberty's is. signoff runs the bench for the rows kit_speedup and kit_energy, and by hand it takes a corner.

    PYTHONPATH=src .venv/bin/python benches/kit.py --corner ss_m40C

The bench writes `build/kit/kit_CORNER.csv` with each GLBB cell against its judged kit cell, `context_CORNER.csv` with the kit cells beside them, and `arcs_CORNER.csv` with every arc. `make corners` runs the history bench and the kit bench at both corners, and then `tools/corners.py`, which reads them and the characterisation runs in `build/char` and writes `build/corners/table.csv` and `doc/corners/table.rst`, the table of the datasheet's corner study.

## 6. Sign-off

The project needs the `signoff` command of the machine, which is the project's sign-off. It judges what the project has built and builds nothing. Only a last line of SIGNOFF PASS from `signoff run signoff/safebody.toml` is signed off. Every item that is not met yet stands in `signoff/pending` with its reason, and while that list holds a row no release is cut.

## 7. Comparator block

The routed block is `safebody_comparator16`, a 16-bit unsigned comparator built of the library's cells, and `doc/datasheet.rst`, section 1, describes it. `make block` writes its structural Verilog with `block/comparator.py`, proves it equal to `assign eq = a == b; assign gt = a > b;` with Yosys, simulates it on a fixed list of vectors in Icarus Verilog, and places and routes it in OpenROAD with `block/flow.tcl`. KLayout then streams the GDS with the cells' own layouts into `build/block`, where signoff's routed check reads it.

    make block
    make timing
    make path

`block/flow.tcl` takes its top, netlist, cells' folder, technology LEF, extraction rules and output folder from the environment variables BLOCK_TOP, BLOCK_NETLIST, BLOCK_CELLS, BLOCK_TECH_LEF, BLOCK_RC_RULES and BLOCK_OUT, and sizes the core from the netlist's count of logic cells, so any netlist of the library's cells places and routes with no edit to it. `tests/test_block_flow.py` routes a second netlist, `tests/cases/block/byte_check.v`, through it.

`make timing` runs OpenSTA on the routed block at both corners, without and with each cell's late derate from the history bench, and writes the worst paths into `build/block/timing`. `make path` simulates the worst paths' cells at ss_m40C from their extracted netlists in ngspice. `make check` runs all three before `signoff run`.

## 8. Machine

The project uses these tools where the machine provides them: Python 3.11, ngspice, Icarus Verilog, Yosys, OpenROAD, OpenSTA, Magic, Netgen, KLayout, `signoff`, and the sky130A kit under `PDK_ROOT`, which must be set. The package itself needs gdstk and NumPy and, for the tests and the model's figures, pytest and matplotlib, which `make lib` installs from PyPI.
