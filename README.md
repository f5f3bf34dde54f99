# safebody

## 1. Library

safebody is a standard-cell library for SKY130 of gate-level body-biased (GLBB) cells, for blocks that run at 0.5 V and must hold timing from -40 to 125 C. Each GLBB cell has a logic sub-circuit whose body pocket, a pwell in its own deep nwell with an nwell ring, is driven by a body-bias generator that follows the output. The Python package `safebody`, built on gdstk, describes each cell once as a topology and writes its GDS, CDL, LEF and Verilog views with its own device primitives and channel router.

The following cells are built. Every other cell of the plan is listed in `signoff/pending`.

| cell | function | rows | size (um) |
|---|---|---|---|
| safebody__inv_1 | Y = !A, GLBB | 2 | 13.80 by 10.88 |
| safebody__xor2_1 | Y = A ^ B, GLBB | 2 | 21.16 by 10.88 |
| safebody__xnor2_1 | Y = !(A ^ B), GLBB | 2 | 21.16 by 10.88 |
| safebody__gt1_1 | Y = A & !B, GLBB | 2 | 17.48 by 10.88 |
| safebody__tap_1 | substrate tap to VSS, rail nwell tap to VDD | 1 | 0.92 by 5.44 |

## 2. Use

Two commands set up and use a fresh clone. `make lib` installs the package into a virtual environment in `.venv` and builds the library into `build/cells`. `make check` runs the unit tests and then `signoff run signoff/safebody.toml`. The CI script `.ci/run` calls `make check`.

    make lib
    make check

The package is also used from the shell or from Python.

    safebody gen xor2 --drive 1 --out build/cells
    safebody gen tap --out build/cells

    from safebody import cells
    cells.xor2(drive=1).write("build/cells")

`make views` copies the built LEF, CDL and Verilog views into `lef/`, `cdl/` and `verilog/`, where they are committed and compared with each rebuilt view.

## 3. Sign-off

The project needs the `signoff` command of the machine, which is the project's sign-off. It judges what the project has built and builds nothing. Only a last line of SIGNOFF PASS from `signoff run signoff/safebody.toml` is signed off. Every item that is not met yet stands in `signoff/pending` with its reason, and while that list holds a row no release is cut.

## 4. Machine

The project uses these tools where the machine provides them: Python 3.11, ngspice, Icarus Verilog, Magic, Netgen, KLayout, `signoff`, and the sky130A kit under `PDK_ROOT`, which must be set. The package itself needs gdstk and, for the tests, pytest, which `make lib` installs from PyPI.
