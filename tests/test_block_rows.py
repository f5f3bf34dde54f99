# ==============================================================================
# test_block_rows.py    Row and orientation checks of the block script
# ==============================================================================

import os
import subprocess
from pathlib import Path

import pytest

ROOT     = Path(__file__).resolve().parents[1]
CASES    = ROOT / "tests" / "cases" / "block"
CELLS    = ROOT / "build" / "cells"
TECH_LEF = "libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"


def run_checks(case, tmp_path):
    """Exit status and output of openroad running both checks on a case."""
    kit = Path(os.environ["PDK_ROOT"]) / os.environ.get("PDK", "sky130A")
    lefs = [kit / TECH_LEF, CELLS / "safebody_site.lef"] + sorted(CELLS.glob("safebody__*.lef"))
    for path in lefs:
        assert path.is_file(), f"{path} is missing; run make cells first"
    script = tmp_path / "check.tcl"
    script.write_text(
        "".join(f"read_lef {path}\n" for path in lefs)
        + f"read_def {CASES / case}\n"
        + f"source {ROOT / 'block' / 'rows.tcl'}\n"
        + "check_rows\ncheck_double_height_rows\ncheck_tap_distance\n")
    result = subprocess.run(["openroad", "-no_init", "-exit", str(script)], cwd=tmp_path,
                            capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

def test_legal_placement_passes(tmp_path):
    status, output = run_checks("rows_good.def", tmp_path)
    assert status == 0, output
    assert "orientation: 2 double-height instances, each R0 or MY on an R0 row" in output
    assert "taps: 2 cells, each centre within 15.0 um of a tap in every row it covers" in output


def test_cell_just_inside_the_tap_distance_passes(tmp_path):
    status, output = run_checks("rows_tap_near.def", tmp_path)
    assert status == 0, output


@pytest.mark.parametrize("case, message", [
    ("rows_mx_row.def",      "gt (safebody__gt1_1) starts on an MX row"),
    ("rows_flipped.def",     "inv (safebody__inv_1) is MX on an R0 row"),
    ("rows_tap_flipped.def", "tap1 (safebody__tap_1) is R0 on an MX row"),
    ("rows_odd.def",         "3 rows, not an even number"),
    ("rows_bottom_mx.def",   "row 0 (row_0) is MX, not R0"),
    ("rows_tap_far.def",     "inv is 15.18 um from the nearest tap in the row at y 0.00 um"),
    ("rows_tap_one_row.def", "inv has no tap in the row at y 5.44 um"),
])
def test_misplaced_case_fails(case, message, tmp_path):
    status, output = run_checks(case, tmp_path)
    assert status != 0
    assert message in output


def test_missing_rows_fail(tmp_path):
    case = tmp_path / "no_rows.def"
    text = (CASES / "rows_flipped.def").read_text()
    case.write_text("".join(line + "\n" for line in text.splitlines() if not line.startswith("ROW")))
    status, output = run_checks(case, tmp_path)
    assert status != 0
    assert "rows: the block has no rows" in output
