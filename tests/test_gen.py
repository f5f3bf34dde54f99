# ==============================================================================
# test_gen.py    Views and Liberty of safebody gen and Cell.write
# ==============================================================================

import os
import shutil
import subprocess

import pytest

from safebody import cells, characterise, circuits, cli

VIEWS    = (".gds", ".cdl", ".lef", ".v")
CORNERS  = ("tt_027C", "ss_m40C")


def opensta_cells(liberty, folder):
    """Cells of one Liberty file as OpenSTA reads it, with no warning or error."""
    if shutil.which("sta") is None:
        pytest.fail("sta is not on PATH")
    script = folder / f"{liberty.stem}.tcl"
    script.write_text(f"read_liberty {liberty}\n"
                      "foreach cell [get_lib_cells */*] { puts \"cell [get_name $cell]\" }\n")
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                            cwd=folder, capture_output=True, text=True)
    said = (result.stdout + result.stderr).splitlines()
    problems = [line for line in said if "Warning" in line or "Error" in line]
    assert result.returncode == 0 and not problems, f"sta on {liberty}:\n" + "\n".join(said)
    return {line.split()[1] for line in said if line.startswith("cell ")}


def names(folder):
    return {path.name for path in folder.iterdir() if path.is_file()}


# ------------------------------------------------------------------------------
# Liberty of safebody gen
# ------------------------------------------------------------------------------

def test_gen_writes_the_views_and_a_liberty_file_for_each_corner(tmp_path, capsys):
    out = tmp_path / "cells"
    assert cli.main(["gen", "xor2", "--drive", "1", "--out", str(out)]) == 0
    printed = capsys.readouterr().out
    cell = "safebody__xor2_1"
    for suffix in VIEWS:
        assert (out / f"{cell}{suffix}").is_file()
    libraries = sorted(out.glob("*.lib"))
    assert {path.name for path in libraries} == {f"safebody_xor2_{corner}.lib" for corner in CORNERS}
    for library in libraries:
        assert str(library) in printed
        assert opensta_cells(library, tmp_path) == {cell}
    assert "specify" in (out / f"{cell}.v").read_text()


def test_gen_with_corners_none_writes_the_views_only(tmp_path, capsys):
    out = tmp_path / "cells"
    assert cli.main(["gen", "xor2", "--drive", "1", "--corners", "none", "--out", str(out)]) == 0
    assert names(out) == {f"safebody__xor2_1{suffix}" for suffix in VIEWS} | {cells.SITE_FILE}
    assert "no Liberty written, because of --corners none" in capsys.readouterr().out


# ------------------------------------------------------------------------------
# Refused arguments
# ------------------------------------------------------------------------------

def test_gen_refuses_a_drive_that_does_not_exist(tmp_path, capsys):
    out = tmp_path / "cells"
    assert cli.main(["gen", "xor2", "--drive", "3", "--out", str(out)]) == 2
    assert "safebody: xor2 has drives [1], not 3" in capsys.readouterr().err
    assert not out.exists()


def test_gen_refuses_an_unknown_corner(tmp_path, capsys):
    out = tmp_path / "cells"
    assert cli.main(["gen", "xor2", "--drive", "1", "--corners", "nokit_027C", "--out", str(out)]) == 2
    error = capsys.readouterr().err
    assert error.startswith("safebody: no corner nokit_027C")
    for corner in characterise.GRIDS:
        assert corner in error
    assert not out.exists()


def test_gen_without_the_configuration_exits_with_one(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(cells, "PROJECT", tmp_path)
    assert cli.main(["gen", "tap", "--out", str(tmp_path / "cells")]) == 1
    assert capsys.readouterr().err.startswith(f"safebody: no signoff/safebody.toml in {tmp_path}")


# ------------------------------------------------------------------------------
# Liberty of Cell.write
# ------------------------------------------------------------------------------

def test_cell_write_adds_the_liberty_of_its_corner(tmp_path):
    out = tmp_path / "cells"
    written = cells.inv(drive=1).write(out, corners=("tt_027C",))
    library = out / "safebody__inv_1_tt_027C.lib"
    assert library in written
    assert [path.name for path in out.glob("*.lib")] == [library.name]
    assert opensta_cells(library, tmp_path) == {"safebody__inv_1"}


def test_cell_outside_the_configuration_is_refused_by_extraction(tmp_path, monkeypatch):
    """signoff extract refuses a cell that the configuration's [library]
    cells does not list. A drive-2 inverter with drive 1's sizes is one."""
    monkeypatch.setitem(circuits.SIZES, 2, circuits.SIZES[1])
    out = tmp_path / "cells"
    with pytest.raises(cells.LibertyError) as error:
        cells.inv(drive=2).write(out, corners=("tt_027C",))
    assert "safebody__inv_2 is not in library.cells" in str(error.value)
    assert str(out.resolve() / "extracted" / "signoff") in str(error.value)
    assert not list(out.glob("*.lib"))


def test_extraction_that_writes_no_netlist_names_its_logs(tmp_path, monkeypatch):
    stand_in = tmp_path / "bin" / "signoff"
    stand_in.parent.mkdir()
    stand_in.write_text("#!/bin/sh\nexit 0\n")
    stand_in.chmod(0o755)
    monkeypatch.setenv("PATH", f"{stand_in.parent}{os.pathsep}{os.environ['PATH']}")
    out = tmp_path / "cells"
    with pytest.raises(cells.LibertyError) as error:
        cells.tap().write(out, corners=("tt_027C",))
    assert "wrote no netlist of safebody__tap_1" in str(error.value)
    assert str(out.resolve() / "extracted" / "signoff") in str(error.value)
