# ==============================================================================
# test_library_views.py    Liberty writer, settings and run cache
# ==============================================================================

import json
import shutil
import tomllib
from pathlib import Path

import pytest

from safebody import characterise, cli, functions, spice
from safebody.views import liberty
from safebody.views.verilog import verilog_text
from safebody import circuits

ROOT = Path(__file__).resolve().parents[1]
CONFIG = tomllib.loads((ROOT / "signoff" / "safebody.toml").read_text())


# ------------------------------------------------------------------------------
# Settings against the configuration
# ------------------------------------------------------------------------------

def test_window_equals_signoff_step():
    assert CONFIG["library"]["step_ns"] == characterise.STEP_NS


def test_every_corner_has_its_liberty():
    libs = {corner["name"]: corner["lib"] for corner in CONFIG["corner"]}
    for name in characterise.GRIDS:
        assert name in spice.CORNERS
        assert libs[name] == [f"build/lib/safebody_{name}.lib"]


def test_spice_options_are_the_headers():
    assert CONFIG["spice"]["options"] == f"gmin={spice.GMIN}"
    assert f".option gmin={spice.GMIN}" in spice.header(spice.CORNERS["tt_027C"])


@pytest.mark.parametrize("name", sorted(characterise.GRIDS))
def test_grid_is_at_most_five_by_five_and_ascending(name):
    grid = characterise.GRIDS[name]
    for index in (grid.slews, grid.loads):
        assert 2 <= len(index) <= 5
        assert list(index) == sorted(set(index))


def test_loads_span_one_to_sixteen_inverter_inputs():
    # inv_1's input is about 7 fF at both corners
    for grid in characterise.GRIDS.values():
        assert grid.loads[0] == pytest.approx(7.0)
        assert grid.loads[-1] == pytest.approx(16 * 7.0)


# ------------------------------------------------------------------------------
# Liberty text
# ------------------------------------------------------------------------------

GRID = characterise.Grid(slews=(1.0, 2.0), loads=(6.0, 12.0))


def made_up_cell():
    table = lambda base: [[base, base + 1], [base + 2, base + 3]]
    return {
        "name":     "safebody__gt1_1",
        "area":     190.1824,
        "function": {"Y": "(A&!B)"},
        "pins":     {"A": {"rise": 4.0, "fall": 4.2, "both": 4.1}, "B": {"rise": 5.0, "fall": 5.2, "both": 5.1}},
        "leakage":  {"!A&!B": 1.0, "!A&B": 2.0, "A&!B": 3.0, "A&B": 4.0},
        "timing":   [
            {"output": "Y", "pin": "A", "when": "!B", "sense": "positive_unate",
             "cell_rise": table(10), "cell_fall": table(20), "rise_transition": table(30),
             "fall_transition": table(40), "rise_energy": table(1), "fall_energy": table(2)},
            {"output": "Y", "pin": "B", "when": "A", "sense": "negative_unate",
             "cell_rise": table(50), "cell_fall": table(60), "rise_transition": table(70),
             "fall_transition": table(80), "rise_energy": table(3), "fall_energy": table(4)},
        ],
    }


def test_tables_read_back(tmp_path):
    path = tmp_path / "made_up.lib"
    liberty.write_library(path, "made_up", spice.CORNERS["tt_027C"], GRID, [made_up_cell()])
    tables = liberty.read_tables(path)
    assert set(tables) == {("safebody__gt1_1", "Y", "A", "!B"), ("safebody__gt1_1", "Y", "B", "A")}
    assert tables[("safebody__gt1_1", "Y", "A", "!B")]["cell_fall"] == [[20, 21], [22, 23]]
    assert tables[("safebody__gt1_1", "Y", "B", "A")]["fall_transition"] == [[80, 81], [82, 83]]


def test_library_states_its_corner(tmp_path):
    text = liberty.library_text("made_up", spice.CORNERS["ss_m40C"], GRID, [made_up_cell()])
    assert "nom_voltage : 0.5;" in text
    assert "nom_temperature : -40;" in text
    assert "slew_lower_threshold_pct_rise : 10;" in text
    assert 'function : "(A&!B)";' in text
    assert text.count("leakage_power ()") == 4


def test_cell_without_logic_has_area_only():
    tap = {"name": "safebody__tap_1", "area": 5.0048, "function": None, "pins": {}, "leakage": {}, "timing": []}
    text = liberty.library_text("made_up", spice.CORNERS["tt_027C"], GRID, [tap])
    assert "area : 5.0048;" in text
    assert "dont_use : true;" in text
    assert "timing ()" not in text


def test_unbalanced_liberty_fails(tmp_path):
    path = tmp_path / "broken.lib"
    liberty.write_library(path, "made_up", spice.CORNERS["tt_027C"], GRID, [made_up_cell()])
    path.write_text(path.read_text().rstrip().rstrip("}"))
    with pytest.raises(ValueError, match="unbalanced"):
        liberty.read_tables(path)


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        liberty.read_tables(tmp_path / "none.lib")


# ------------------------------------------------------------------------------
# Load points of a cell's own
# ------------------------------------------------------------------------------

OWN = characterise.Grid(slews=(1.0, 2.0), loads=(6.0, 9.0, 12.0))


def cells_with_own_loads():
    wide = lambda base: [[base, base + 1, base + 2], [base + 3, base + 4, base + 5]]
    own = made_up_cell()
    own["grid"] = OWN
    for group in own["timing"]:
        for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_energy", "fall_energy"):
            group[name] = wide(group[name][0][0])
    plain = dict(made_up_cell(), name="safebody__gt1_2")
    return [own, plain]


def test_cell_with_loads_of_its_own_gets_its_own_templates(tmp_path):
    path = tmp_path / "own.lib"
    liberty.write_library(path, "made_up", spice.CORNERS["tt_027C"], GRID, cells_with_own_loads())
    text = path.read_text()
    assert "lu_table_template (safebody__gt1_1_delay)" in text
    assert "power_lut_template (safebody__gt1_1_energy)" in text
    assert "safebody__gt1_2_delay" not in text
    assert liberty.read_indices(path) == {"safebody__gt1_1": ([1.0, 2.0], [6.0, 9.0, 12.0]),
                                          "safebody__gt1_2": ([1.0, 2.0], [6.0, 12.0])}
    assert liberty.read_tables(path)[("safebody__gt1_1", "Y", "A", "!B")]["cell_fall"] == [[20, 21, 22], [23, 24, 25]]


def test_cell_naming_a_missing_template_is_refused(tmp_path):
    path = tmp_path / "own.lib"
    liberty.write_library(path, "made_up", spice.CORNERS["tt_027C"], GRID, cells_with_own_loads())
    path.write_text(path.read_text().replace("lu_table_template (safebody__gt1_1_delay)",
                                             "lu_table_template (nokit_delay)"))
    with pytest.raises(ValueError, match="safebody__gt1_1's delay tables name the templates"):
        liberty.read_indices(path)


def test_template_without_its_loads_is_refused(tmp_path):
    path = tmp_path / "own.lib"
    liberty.write_library(path, "made_up", spice.CORNERS["tt_027C"], GRID, cells_with_own_loads())
    text = path.read_text()
    start = text.index("lu_table_template (safebody__gt1_1_delay)")
    path.write_text(text[:start] + text[start:].replace('index_2 ("6, 9, 12");', "", 1))
    with pytest.raises(ValueError, match="template safebody__gt1_1_delay has no readable index_1 and index_2"):
        liberty.read_indices(path)


# ------------------------------------------------------------------------------
# Listed misses
# ------------------------------------------------------------------------------

def unmet_rows():
    """Unmet rows of the committed checks reports, by the pending key that lists them."""
    keys = {}
    for path in sorted((ROOT / "lib").glob("*.checks.csv")):
        corner = path.name[len("safebody_"):-len(".checks.csv")]
        lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
        assert lines and lines[0] == "cell,check,item,value,limit,met", f"{path} has no header"
        for line in lines[1:]:
            cell, check, item, _, _, met = line.split(",")
            assert met in ("yes", "no"), f"{path}: {line}"
            if met == "no":
                pin = f"/{item.split()[0]}" if check == "capacitance" else ""
                keys.setdefault(f"plan:{check}:{cell}/{corner}{pin}", []).append(item)
    return keys


def test_every_unmet_check_is_a_pending_row_and_no_other():
    pending = {line.split()[0] for line in (ROOT / "signoff" / "pending").read_text().splitlines()
               if line.strip()}
    listed = {key for key in pending if key.startswith(("plan:bend:", "plan:capacitance:"))}
    assert set(unmet_rows()) == listed


# ------------------------------------------------------------------------------
# Verilog specify
# ------------------------------------------------------------------------------

def test_specify_rows_follow_the_timing_groups():
    # the specify point, 8 ns and 14 fF, is the second slew and load here
    entry = dict(made_up_cell(), grid=characterise.Grid(slews=(2.0, 8.0), loads=(7.0, 14.0)))
    rows = characterise.specify_delays(entry, "tt_027C")
    assert rows[0] == ("!B", "A", "Y", entry["timing"][0]["cell_rise"][1][1], entry["timing"][0]["cell_fall"][1][1])
    text = verilog_text(circuits.topology("gt1", 1), rows)
    assert "if (!B) (A => Y) = (13.0000, 23.0000);" in text
    assert "if (A) (B => Y) = (53.0000, 63.0000);" in text


def test_plain_model_has_no_specify():
    assert "specify" not in verilog_text(circuits.topology("gt1", 1))


# ------------------------------------------------------------------------------
# Run cache
# ------------------------------------------------------------------------------

INV = ROOT / "build" / "extracted" / "safebody__inv_1.spice"
RUN = ROOT / "build" / "char" / "tt_027C" / "safebody__inv_1"


@pytest.fixture
def cached_run(tmp_path):
    if not INV.is_file() or not (RUN / "key.txt").is_file():
        pytest.fail("build/extracted and build/char are missing; make liberty builds them")
    folder = tmp_path / "run"
    shutil.copytree(RUN, folder)
    netlist = tmp_path / "safebody__inv_1.spice"
    shutil.copy(INV, netlist)
    return folder, netlist


def test_unchanged_run_is_not_repeated(cached_run, monkeypatch):
    # the runs and the netlist are both copied elsewhere, and the key holds
    # neither path
    folder, netlist = cached_run
    calls = []
    monkeypatch.setattr(spice, "run", lambda *args, **kwargs: calls.append(args))
    corner = spice.CORNERS["tt_027C"]
    result = characterise.characterise_cell("safebody__inv_1", corner, characterise.GRIDS["tt_027C"], folder, netlist)
    assert calls == []
    assert result["cached"]


def test_changed_netlist_is_run_again(cached_run, monkeypatch):
    folder, netlist = cached_run
    netlist.write_text(netlist.read_text() + "* changed\n")
    calls = []

    def refuse(*args, **kwargs):
        calls.append(args)
        raise spice.SpiceError("stopped by the test")

    monkeypatch.setattr(spice, "run", refuse)
    with pytest.raises(characterise.CharacteriseError, match="safebody__inv_1 at tt_027C"):
        characterise.characterise_cell("safebody__inv_1", spice.CORNERS["tt_027C"],
                                       characterise.GRIDS["tt_027C"], folder, netlist)
    assert len(calls) == 1
    assert not (folder / "key.txt").exists()


def test_changed_grid_is_run_again(cached_run, monkeypatch):
    folder, netlist = cached_run
    calls = []

    def refuse(*args, **kwargs):
        calls.append(args)
        raise spice.SpiceError("stopped by the test")

    monkeypatch.setattr(spice, "run", refuse)
    grid = characterise.Grid(slews=(1.0, 4.0), loads=(6.0, 12.0))
    with pytest.raises(characterise.CharacteriseError):
        characterise.characterise_cell("safebody__inv_1", spice.CORNERS["tt_027C"], grid, folder, netlist)
    assert len(calls) == 1


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def test_unknown_corner_is_refused(capsys):
    assert cli.main(["char", "--corners", "nokit_027C"]) == 2
    assert "no corner nokit_027C" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# BBG pull-up current
# ------------------------------------------------------------------------------

def test_pull_up_named_either_way_gives_the_same_bbg_charge(tmp_path, monkeypatch):
    if not INV.is_file():
        pytest.fail(f"{INV} is missing; make liberty builds it")
    text = INV.read_text()
    pullup = "X0 vb A VDD vb sky130_fd_pr__pfet_01v8_hvt"
    assert pullup in text, f"{INV}: the BBG pull-up is no longer {pullup}"
    swapped = tmp_path / "swapped.spice"
    swapped.write_text(text.replace(pullup, "X0 VDD A vb vb sky130_fd_pr__pfet_01v8_hvt"))

    # a 20 us window covers VB's settling at tt_027C
    monkeypatch.setattr(characterise, "STEP_NS", 20_000)
    grid = characterise.Grid(slews=(8.0,), loads=(14.0,))
    corner = spice.CORNERS["tt_027C"]
    runs = {name: characterise.characterise_cell("safebody__inv_1", corner, grid, tmp_path / name, path)["runs"]
            for name, path in (("drawn", INV), ("swapped", swapped))}
    for drawn, other in zip(runs["drawn"], runs["swapped"]):
        assert other["bbg_fj"] == pytest.approx(drawn["bbg_fj"], rel=0.01, abs=0.01)
        assert other["energy_fj"] == pytest.approx(drawn["energy_fj"], rel=0.01, abs=0.01)
    rise = [run for run in runs["drawn"] if run["arc"]["output_edge"] == "rise"][0]
    assert rise["bbg_fj"] > 1.0
