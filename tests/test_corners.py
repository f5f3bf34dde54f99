# ==============================================================================
# test_corners.py    Corner study table from made-up and characterised cells
# ==============================================================================

import csv
import importlib.util
import io
import json
import shutil
from pathlib import Path

import pytest

from safebody import characterise, functions

ROOT     = Path(__file__).resolve().parents[1]
CASES    = ROOT / "tests" / "cases" / "corners"
RUN      = "make corners on 1a2b3c4"


def load():
    spec = importlib.util.spec_from_file_location("corners", ROOT / "tools" / "corners.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


corners = load()

INV      = "safebody__inv_1"
XOR      = "safebody__xor2_1"
TT       = "tt_027C"
FALL     = "A rise to Y fall"
RISE     = "A fall to Y rise"


def function(cell):
    return functions.function_of(characterise.family_of(cell))


def labels(cell):
    return [arc.label for arc in characterise.arcs_of(function(cell))]


# ------------------------------------------------------------------------------
# Made-up cells and files
# ------------------------------------------------------------------------------

def made_up(cell, corner=TT, delays=None, settles=None, energies=None, bodies=None, supplies=None):
    """A characterisation result of CELL with the given figures by arc label or state.

    Every arc also has a run at the first grid point that is slower, costlier
    and later to settle than any at the specify point, which no figure may take.
    """
    delays, settles, energies = delays or {}, settles or {}, energies or {}
    cell_function = function(cell)
    assert set(delays) | set(settles) | set(energies) <= set(labels(cell))
    slew, load = corners.specify_point(corner)
    runs = []
    for number, arc in enumerate(characterise.arcs_of(cell_function)):
        runs.append({"arc": characterise.arc_record(arc), "input_ns": slew, "load_ff": load,
                     "delay_ns": delays.get(arc.label, 10.0 + number), "energy_fj": energies.get(arc.label, 1.0),
                     "settle_ns": settles.get(arc.label, 1000.0 + number)})
        runs.append({"arc": characterise.arc_record(arc), "input_ns": 2.0, "load_ff": 7.0, "delay_ns": 1e6,
                     "energy_fj": 1e6, "settle_ns": 1e9})
    states = {}
    for vector in characterise.input_states(cell_function):
        state = characterise.state_name(cell_function, vector)
        high = cell_function.value("Y", vector)
        states[state] = {"supply": (supplies or {}).get(state, 1e-9), "pullup": 0.0,
                         "body": (bodies or {}).get(state, 0.45 if high else 0.01), "outputs": {"Y": 0.5 * high}}
    return {"cell": cell, "corner": corner, "grid": {"slews": [2.0, slew], "loads": [7.0, load]},
            "runs": runs, "states": states}


def history_text(cell, result, worst=None, corner=TT):
    """A history file of CELL whose Liberty delays are RESULT's, with WORST by arc label."""
    worst = worst or {}
    buffer = io.StringIO()
    buffer.write(f"# History delays of every arc at {corner}, ns; made up for the corner study's tests\n")
    writer = csv.writer(buffer, lineterminator="\n")
    writer.writerow(corners.HISTORY_COLUMNS)
    slew, load = corners.specify_point(corner)
    for run in result["runs"]:
        if (run["input_ns"], run["load_ff"]) != (slew, load):
            continue
        arc = characterise.arc_from_record(run["arc"])
        writer.writerow([cell, arc.pin, arc.edge, arc.when, arc.output, arc.output_edge, f"{run['delay_ns']:.6g}",
                         f"{worst.get(arc.label, run['delay_ns']):.6g}"])
    return buffer.getvalue()


def inputs_for(tmp_path, history, kit=None, corner=TT):
    """A corner's records from HISTORY's text and a kit file, by default the made-up case."""
    (tmp_path / f"history_{corner}.csv").write_text(history)
    folder = tmp_path / "kit"
    folder.mkdir(exist_ok=True)
    (folder / f"kit_{corner}.csv").write_text(kit if kit is not None else (CASES / f"kit_{corner}.csv").read_text())
    (folder / f"context_{corner}.csv").write_text((CASES / f"context_{corner}.csv").read_text())
    return corners.read_inputs(tmp_path, folder, corners=(corner,))[corner]


def row_of(tmp_path, cell, result, worst=None, kit=None):
    return corners.cell_row(cell, TT, result, inputs_for(tmp_path, history_text(cell, result, worst), kit))


# ------------------------------------------------------------------------------
# Arithmetic at one point
# ------------------------------------------------------------------------------

def test_row_of_a_made_up_inverter_is_checked_by_hand(tmp_path):
    result = made_up(INV, delays={FALL: 15.6, RISE: 8.1}, settles={FALL: 2000.0, RISE: 2400.0},
                     energies={FALL: 1.2, RISE: 0.6}, bodies={"0": 0.456, "1": 0.009},
                     supplies={"0": 1e-9, "1": 5e-9})
    row = row_of(tmp_path, INV, result, worst={FALL: 81.5, RISE: 65.6})

    # by hand: the fall is the slower arc, the rise the later to settle;
    # energy 1.2 + 0.6 fJ; leakage (1 + 5) / 2 nA; derates 81.5 / 15.6 for
    # the rising input and 65.6 / 8.1 for the falling one
    assert (row.settled_ns, row.settled_arc) == (15.6, FALL)
    assert (row.settle_us, row.settle_arc) == (pytest.approx(2.4), RISE)
    assert row.energy_fj == pytest.approx(1.8)
    assert row.leakage_na == pytest.approx(3.0)
    assert (row.vh, row.vl) == (0.456, 0.009)
    assert row.history_ns == 81.5
    assert row.derate_least == pytest.approx(5.224359, rel=1e-6)
    assert row.derate_greatest == pytest.approx(8.098765, rel=1e-6)
    assert (row.speedup, row.crossed, row.energy_ratio) == (237.5, True, 0.5)

    table = list(csv.reader(corners.csv_text([row]).splitlines()[1:]))
    assert table[0] == corners.CSV_HEADER
    assert table[1] == [INV, TT, "15.6", FALL, "81.5", "5.2244", "8.0988", "3", "1.8", "0.4560", "0.0090", "2.4",
                        RISE, "237.5000", "1", "0.5000"]
    assert corners.doc_row(row) == [INV, TT, "15.60", FALL, "81.50", "5.23 to 8.10", "3.00", "1.80", "0.4560",
                                    "0.0090", "2.40", RISE, "238", "yes", "0.500"]


def test_derate_is_never_below_one(tmp_path):
    result = made_up(INV, delays={FALL: 20.0, RISE: 10.0})
    row = row_of(tmp_path, INV, result, worst={FALL: 18.0, RISE: 15.0})
    assert (row.derate_least, row.derate_greatest) == pytest.approx((1.0, 1.5), rel=1e-12)


def test_document_names_its_generator_point_and_run():
    row = corners.Row(INV, TT, 15.6, FALL, 81.5, 5.2, 8.1, 3.0, 1.8, 0.456, 0.009, 2.4, RISE, 237.5, False, 0.5)
    text = corners.doc_text([row], RUN)
    assert text.startswith(".. Generated by tools/corners.py (make corners); do not edit.\n")
    assert f"(8 ns and 14 fF at tt_027C and 640 ns and 14 fF at ss_m40C), from the run {RUN}." in text
    assert "   * - Cell\n" in text and f"   * - {INV}\n" in text and "     - no\n" in text
    assert corners.csv_text([row]).startswith("# Corner study of the central GLBB cells at 8 ns and 14 fF at "
                                              "tt_027C, 640 ns and 14 fF at ss_m40C;")
    assert corners.csv_text([row]).splitlines()[0].endswith("written by tools/corners.py")


# ------------------------------------------------------------------------------
# Greatest and least, in both orders
# ------------------------------------------------------------------------------

XOR_SLOW = "A rise to Y rise when !B"
XOR_FAST = "B fall to Y rise when A"


@pytest.mark.parametrize("first, second", [(300.0, 200.0), (200.0, 300.0)])
def test_settled_delay_is_the_slowest_arc(tmp_path, first, second):
    row = row_of(tmp_path, XOR, made_up(XOR, delays={XOR_SLOW: first, XOR_FAST: second}))
    assert row.settled_ns == max(first, second)
    assert row.settled_arc == (XOR_SLOW if first > second else XOR_FAST)


@pytest.mark.parametrize("first, second", [(900.0, 700.0), (700.0, 900.0)])
def test_history_delay_is_the_greatest_over_arcs(tmp_path, first, second):
    result = made_up(XOR, delays={XOR_SLOW: 300.0, XOR_FAST: 200.0})
    row = row_of(tmp_path, XOR, result, worst={XOR_SLOW: first, XOR_FAST: second})
    assert row.history_ns == max(first, second)


@pytest.mark.parametrize("first, second", [(5000.0, 4000.0), (4000.0, 5000.0)])
def test_settling_is_the_latest_arc(tmp_path, first, second):
    row = row_of(tmp_path, XOR, made_up(XOR, settles={XOR_SLOW: first, XOR_FAST: second}))
    assert row.settle_us == max(first, second) / 1000
    assert row.settle_arc == (XOR_SLOW if first > second else XOR_FAST)


# xor2's output is high in states 01 and 10 and low in 00 and 11
@pytest.mark.parametrize("first, second", [(0.40, 0.42), (0.42, 0.40)])
def test_vh_is_the_least_high_state(tmp_path, first, second):
    row = row_of(tmp_path, XOR, made_up(XOR, bodies={"01": first, "10": second}))
    assert row.vh == min(first, second)


@pytest.mark.parametrize("first, second", [(0.02, 0.03), (0.03, 0.02)])
def test_vl_is_the_greatest_low_state(tmp_path, first, second):
    row = row_of(tmp_path, XOR, made_up(XOR, bodies={"00": first, "11": second}))
    assert row.vl == max(first, second)


# ------------------------------------------------------------------------------
# Missing and garbled inputs
# ------------------------------------------------------------------------------

@pytest.fixture
def folders(tmp_path, monkeypatch):
    """History and kit folders with every corner's files, made up, and the root as working folder."""
    monkeypatch.chdir(ROOT)
    history, kit = tmp_path / "history", tmp_path / "kit"
    history.mkdir()
    shutil.copytree(CASES, kit)
    for corner in corners.CORNERS:
        (history / f"history_{corner}.csv").write_text(history_text(INV, made_up(INV, corner=corner), corner=corner))
    return history, kit


def main_fails(folders, tmp_path, capsys):
    history, kit = folders
    table, doc, kit_doc = (tmp_path / "out" / name for name in ("table.csv", "table.rst", "kit.rst"))
    code = corners.main(["--history", str(history), "--kit", str(kit), "--table", str(table), "--doc", str(doc),
                         "--kit-doc", str(kit_doc)])
    assert code == 1
    assert not table.exists() and not doc.exists() and not kit_doc.exists()
    return capsys.readouterr().err


@pytest.mark.parametrize("corner", corners.CORNERS)
def test_missing_history_file_fails(folders, tmp_path, capsys, corner):
    (folders[0] / f"history_{corner}.csv").unlink()
    error = main_fails(folders, tmp_path, capsys)
    assert f"history_{corner}.csv is missing; benches/history.py --corner {corner} writes it" in error


@pytest.mark.parametrize("corner", corners.CORNERS)
def test_missing_kit_file_fails(folders, tmp_path, capsys, corner):
    (folders[1] / f"kit_{corner}.csv").unlink()
    error = main_fails(folders, tmp_path, capsys)
    assert f"kit_{corner}.csv is missing; benches/kit.py --corner {corner} writes it" in error


def kit_lines():
    return (CASES / f"kit_{TT}.csv").read_text().splitlines()


def with_line(lines, index, line):
    return "\n".join(lines[:index] + ([line] if line is not None else []) + lines[index + 1:]) + "\n"


def replace_field(line, index, value):
    fields = line.split(",")
    fields[index] = value
    return ",".join(fields)


GARBLED_KIT = {
    "short row":    (lambda lines: with_line(lines, 2, ",".join(lines[2].split(",")[:-1])),
                     "kit_tt_027C.csv line 3 has 12 fields, not the header's 13"),
    "word":         (lambda lines: with_line(lines, 2, replace_field(lines[2], 6, "2x7")),
                     "kit_tt_027C.csv line 3: speedup is '2x7', not a number"),
    "nan":          (lambda lines: with_line(lines, 2, replace_field(lines[2], 10, "nan")),
                     "kit_tt_027C.csv line 3: energy_ratio is 'nan', not a number"),
    "crossed":      (lambda lines: with_line(lines, 2, replace_field(lines[2], 7, "2")),
                     "kit_tt_027C.csv line 3: crossed is '2', not 0 or 1"),
    "no column":    (lambda lines: with_line(lines, 1, lines[1].replace("energy_ratio", "ratio")),
                     "kit_tt_027C.csv has no column energy_ratio"),
    "no comment":   (lambda lines: with_line(lines, 0, None),
                     "kit_tt_027C.csv does not open with its comment line"),
    "other corner": (lambda lines: with_line(lines, 0, lines[0].replace(TT, "ss_m40C")),
                     "kit_tt_027C.csv's comment line does not name tt_027C"),
    "missing cell": (lambda lines: with_line(lines, 2, None),
                     "kit_tt_027C.csv has 0 rows of safebody__inv_1, not one"),
    "twice":        (lambda lines: with_line(lines, 3, lines[2]),
                     "kit_tt_027C.csv has 2 rows of safebody__inv_1, not one"),
    "stranger":     (lambda lines: with_line(lines, 5, replace_field(lines[5], 0, "nokit__inv_1")),
                     "kit_tt_027C.csv line 6: cell 'nokit__inv_1' is not a studied cell"),
}


@pytest.mark.parametrize("kind", GARBLED_KIT)
def test_garbled_kit_file_fails(tmp_path, kind):
    change, message = GARBLED_KIT[kind]
    result = made_up(INV)
    with pytest.raises(corners.CornersError, match=message.replace("(", r"\(").replace(")", r"\)")):
        row_of(tmp_path, INV, result, kit=change(kit_lines()))


def test_kit_table_gives_the_judged_rows_then_those_beside_them(tmp_path):
    inputs = inputs_for(tmp_path, history_text(INV, made_up(INV)))
    text = corners.kit_doc_text({TT: inputs}, RUN, corners=(TT,))
    rows = [line.strip() for line in text.splitlines() if line.strip().startswith("* - safebody__")]
    assert rows == ["* - safebody__inv_1", "* - safebody__xor2_1", "* - safebody__xnor2_1", "* - safebody__gt1_1",
                    "* - safebody__inv_1", "* - safebody__gt1_1"]
    assert "sky130_fd_sc_hd__and2b_1" in text and RUN in text


@pytest.mark.parametrize("corner", corners.CORNERS)
def test_missing_context_file_fails(folders, tmp_path, capsys, corner):
    (folders[1] / f"context_{corner}.csv").unlink()
    error = main_fails(folders, tmp_path, capsys)
    assert f"context_{corner}.csv is missing; benches/kit.py --corner {corner} writes it" in error


def history_lines(result):
    return history_text(INV, result).splitlines()


GARBLED_HISTORY = {
    "word":        (lambda lines: with_line(lines, 2, replace_field(lines[2], 7, "8x1")),
                    "history_tt_027C.csv line 3: worst_history_ns is '8x1', not a number"),
    "short row":   (lambda lines: with_line(lines, 2, ",".join(lines[2].split(",")[:5])),
                    "history_tt_027C.csv line 3 has 5 fields, not the header's 8"),
    "missing arc": (lambda lines: with_line(lines, 3, None),
                    f"history_tt_027C.csv has no row of {INV} arc {RISE}"),
    "twice":       (lambda lines: with_line(lines, 3, lines[2]),
                    f"history_tt_027C.csv line 4: {INV} arc {FALL} is given twice"),
    "other arc":   (lambda lines: with_line(lines, 2, replace_field(lines[2], 1, "B")),
                    f"history_tt_027C.csv line 3: {INV} has no arc B rise to Y fall when always"),
    "stale":       (lambda lines: with_line(lines, 2, replace_field(lines[2], 6, "15.61")),
                    f"history_tt_027C.csv line 3: {INV} arc {FALL} was measured against a Liberty delay of "
                    f"15.61 ns, and the characterisation at tt_027C gives 15.6 ns; run the history bench again"),
    "stranger":    (lambda lines: with_line(lines, 2, replace_field(lines[2], 0, "nokit__inv_1")),
                    "history_tt_027C.csv line 3: cell 'nokit__inv_1' is not a studied cell"),
}


@pytest.mark.parametrize("kind", GARBLED_HISTORY)
def test_garbled_history_file_fails(tmp_path, kind):
    change, message = GARBLED_HISTORY[kind]
    result = made_up(INV, delays={FALL: 15.6, RISE: 8.1})
    with pytest.raises(corners.CornersError, match=message):
        corners.cell_row(INV, TT, result, inputs_for(tmp_path, change(history_lines(result))))


def test_missing_corner_or_cell_fails(tmp_path):
    result = made_up(INV)
    inputs = {TT: inputs_for(tmp_path, history_text(INV, result))}
    with pytest.raises(corners.CornersError, match="ss_m40C has no history or kit comparison records"):
        corners.table_rows({(INV, TT): result, (INV, "ss_m40C"): made_up(INV, corner="ss_m40C")}, inputs,
                           cells=(INV,))
    with pytest.raises(corners.CornersError, match=f"{XOR} at tt_027C has no characterisation"):
        corners.table_rows({(INV, TT): result}, inputs, cells=(INV, XOR), corners=(TT,))


def test_arc_without_a_run_at_the_specify_point_fails(tmp_path):
    result = made_up(INV)
    result["runs"] = [run for run in result["runs"] if not (run["arc"]["edge"] == "fall" and run["input_ns"] == 8.0)]
    with pytest.raises(corners.CornersError, match=f"{INV} at tt_027C: no run of {RISE} at 8 ns and 14 fF"):
        row_of(tmp_path, INV, result)


def test_cell_without_a_body_fails(tmp_path):
    result = made_up(INV)
    result["states"]["1"]["body"] = None
    with pytest.raises(corners.CornersError, match=f"{INV} at tt_027C: input state 1 has no operating point VB"):
        row_of(tmp_path, INV, result)
    for run in result["runs"]:
        run["settle_ns"] = None
    with pytest.raises(corners.CornersError, match="has no settling time, so the cell has no body"):
        row_of(tmp_path, INV, result)


# ------------------------------------------------------------------------------
# Characterised inverter
# ------------------------------------------------------------------------------

def built(path):
    if not path.is_file():
        pytest.fail(f"{path} is missing; `make liberty` and `make history` build it")
    return path


def test_characterised_inverter_agrees_with_its_liberty_and_operating_points(tmp_path, monkeypatch):
    # the cached runs of build/char are read again, and no ngspice may run
    monkeypatch.chdir(ROOT)
    figures = json.loads(built(ROOT / "build" / "char" / TT / INV / "figures.json").read_text())
    liberty = built(ROOT / "build" / "lib" / f"safebody_{TT}.lib")

    def no_ngspice(*arguments, **options):
        pytest.fail("the runs in build/char do not match their decks; `make liberty` builds them again")

    monkeypatch.setattr(characterise.spice, "run", no_ngspice)
    results = characterise.characterise([INV], [TT], progress=lambda line: None)
    inputs = {TT: inputs_for(tmp_path, history_text(INV, results[(INV, TT)]))}
    row, = corners.table_rows(results, inputs, cells=(INV,), corners=(TT,))

    delays = [corners.history.liberty_delay(liberty, INV, arc, characterise.spice.CORNERS[TT])
              for arc in characterise.arcs_of(function(INV))]
    assert row.settled_ns == pytest.approx(max(delays) * 1e9, rel=1e-5)
    assert (row.vh, row.vl) == (figures["op_0_body"], figures["op_1_body"])
    assert row.leakage_na == pytest.approx(-(figures["op_0_supply"] + figures["op_1_supply"]) / 2 * 1e9, rel=1e-12)
    assert 0 < row.settle_us < characterise.STEP_NS / 1000
