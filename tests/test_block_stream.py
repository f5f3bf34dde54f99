# ==============================================================================
# test_block_stream.py    GDS of a placement with the cells' layouts
# ==============================================================================

import os
import subprocess
from pathlib import Path

import gdstk

ROOT     = Path(__file__).resolve().parents[1]
CASES    = ROOT / "tests" / "cases" / "block"
CELLS    = ROOT / "build" / "cells"
TECH_LEF = "libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"
USED     = ("safebody__gt1_1", "safebody__inv_1", "safebody__tap_1")


def stream(tmp_path, layouts):
    """Exit status, output and GDS path of block/stream.py on the legal case."""
    kit = Path(os.environ["PDK_ROOT"]) / os.environ.get("PDK", "sky130A")
    lefs = [kit / TECH_LEF, CELLS / "safebody_site.lef"] + sorted(CELLS.glob("safebody__*.lef"))
    out = tmp_path / "rows_case.gds"
    result = subprocess.run(
        ["klayout", "-b", "-r", str(ROOT / "block" / "stream.py"),
         "-rd", f"def={CASES / 'rows_good.def'}", "-rd", f"lefs={' '.join(map(str, lefs))}",
         "-rd", f"layouts={' '.join(map(str, layouts))}", "-rd", f"map={ROOT / 'block' / 'sky130.map'}",
         "-rd", "top=rows_case", "-rd", f"out={out}"],
        capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr, out


def test_every_instance_takes_its_drawn_layout(tmp_path):
    status, output, out = stream(tmp_path, [CELLS / f"{name}.gds" for name in USED])
    assert status == 0, output
    library = gdstk.read_gds(str(out))
    cells = {cell.name: cell for cell in library.cells}
    placed = sorted({reference.cell.name for reference in cells["rows_case"].references
                     if not reference.cell.name.startswith("VIA_")})
    assert placed == list(USED)

    # each cell as drawn, with poly in the logic cells
    for name in placed:
        drawn = gdstk.read_gds(str(CELLS / f"{name}.gds")).cells
        drawn = next(cell for cell in drawn if cell.name == name)
        assert len(cells[name].polygons) == len(drawn.polygons), name
    assert any(polygon.layer == 66 and polygon.datatype == 20 for polygon in cells["safebody__inv_1"].polygons)


def test_layout_of_an_unused_cell_fails(tmp_path):
    status, output, out = stream(tmp_path, sorted(CELLS.glob("safebody__*.gds")))
    assert status != 0
    assert "safebody__xor2_1 is not under rows_case" in output
    assert not out.exists()


def test_missing_cell_layout_fails(tmp_path):
    layouts = [CELLS / f"{name}.gds" for name in USED if name != "safebody__gt1_1"]
    status, output, out = stream(tmp_path, layouts)
    assert status != 0
    assert "safebody__gt1_1 has no drawn layout" in output
    assert not out.exists()


def test_missing_argument_fails(tmp_path):
    result = subprocess.run(["klayout", "-b", "-r", str(ROOT / "block" / "stream.py")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "-rd def=... is not given" in result.stdout + result.stderr
