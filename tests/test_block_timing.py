# ==============================================================================
# test_block_timing.py    Reading the block's OpenSTA paths
# ==============================================================================

import importlib.util
import subprocess
from pathlib import Path

import pytest

from safebody.views.liberty import read_pin_capacitances

ROOT    = Path(__file__).resolve().parents[1]
CASE    = ROOT / "tests" / "cases" / "block" / "ss_m40C.plain.gt.rpt"
LIBERTY = ROOT / "lib" / "safebody_ss_m40C.lib"


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "block" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


timing = load("timing")


@pytest.fixture(scope="module")
def pins():
    return read_pin_capacitances(LIBERTY)


def read_case(pins, path=CASE):
    return timing.read_path(path, "ss_m40C", False, pins, 14.0)


def edited(tmp_path, old, new):
    path = tmp_path / "case.rpt"
    text = CASE.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    return path


# ------------------------------------------------------------------------------
# Reading a path
# ------------------------------------------------------------------------------

def test_path_stages(pins):
    path = read_case(pins)
    assert (path.startpoint, path.start_edge, path.endpoint) == ("b[1]", "fall", "gt")
    assert path.input_slew_ns == 640.0
    assert [stage.cell for stage in path.stages] == (
        ["safebody__xnor2_1"] + ["safebody__gt1_1"] * 8 + ["safebody__inv_1"])
    first = path.stages[0]
    assert (first.instance, first.input, first.output) == ("bit01_equal", "B", "Y")
    assert (first.input_edge, first.output_edge) == ("fall", "rise")
    assert first.load_ff == 8.769


def test_path_edges_alternate_through_inverting_cells(pins):
    path = read_case(pins)
    for stage in path.stages:
        if stage.cell in ("safebody__inv_1",) or stage.input == "B" and stage.cell == "safebody__gt1_1":
            assert stage.input_edge != stage.output_edge, stage.instance
    for stage, following in zip(path.stages, path.stages[1:]):
        assert stage.output_edge == following.input_edge


def test_next_pin_is_the_following_input(pins):
    path = read_case(pins)
    for stage, following in zip(path.stages, path.stages[1:]):
        assert stage.next_pin_ff == pins[(following.cell, following.input)][following.input_edge]
    assert path.stages[-1].next_pin_ff == 14.0


def test_arrival_is_the_sum_of_delays(pins):
    """The report's own arrival against the stage delays added here; the
    wires' delays, under 1 ns a net, make the difference."""
    path = read_case(pins)
    total = sum(stage.delay_ns for stage in path.stages)
    assert path.arrival_ns == pytest.approx(167956.000, abs=1e-3)
    assert 0 <= path.arrival_ns - total < 1.0
    assert path.stages[-1].arrival_ns == pytest.approx(path.arrival_ns, abs=0.1)


# ------------------------------------------------------------------------------
# Worst path
# ------------------------------------------------------------------------------

def path_of(arrival, endpoint):
    return timing.TimingPath("ss_m40C", False, "a[0]", "rise", endpoint, 640.0, 14.0, arrival)


def test_worst_in_both_orders():
    slow, fast = path_of(200.0, "gt"), path_of(100.0, "eq")
    assert timing.worst([slow, fast]) is slow
    assert timing.worst([fast, slow]) is slow


def test_worst_of_nothing_fails():
    with pytest.raises(timing.TimingError):
        timing.worst([])


# ------------------------------------------------------------------------------
# Faulty reports and logs
# ------------------------------------------------------------------------------

def test_missing_report_fails(pins, tmp_path):
    with pytest.raises(timing.TimingError, match="missing"):
        read_case(pins, tmp_path / "none.rpt")


@pytest.mark.parametrize("old, new, message", [
    ("data arrival time", "data arrival", "cannot read the path line"),
    ("^ l4_g0_or/B", "% l4_g0_or/B", "cannot read the path line"),
    ("Startpoint: b[1] (input port)\n", "", "no startpoint"),
    ("gt_output/Y (safebody__inv_1)", "other/Y (safebody__inv_1)", "are not one cell's pins"),
    ("  29.426  640.000", "          640.000", "lacks its capacitance"),
])
def test_garbled_report_fails(pins, tmp_path, old, new, message):
    with pytest.raises(timing.TimingError, match=message):
        read_case(pins, edited(tmp_path, old, new))


def test_unknown_pin_capacitance_fails(pins, tmp_path):
    reduced = {key: value for key, value in pins.items() if key != ("safebody__gt1_1", "B")}
    with pytest.raises(timing.TimingError, match="no capacitance for safebody__gt1_1 pin B"):
        read_case(reduced)


def test_derate_warning_alone_is_allowed():
    text = "Warning 469: derate_ss_m40C.tcl line 4, derating factor greater than 2.0.\n"
    timing.check_log(text, 0, "case")


@pytest.mark.parametrize("text, status", [
    ("Warning 1: something else.\n", 0),
    ("Error 2201: a.tcl line 1, failed.\n", 0),
    ("Warning 469: other.tcl line 4, derating factor greater than 2.0.\n", 0),
    ("", 1),
])
def test_other_warnings_and_errors_fail(text, status):
    with pytest.raises(timing.TimingError):
        timing.check_log(text, status, "case")


def test_missing_sta_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(timing.shutil, "which", lambda name: None)
    with pytest.raises(timing.TimingError, match="sta is not on PATH"):
        timing.run_sta("ss_m40C", tmp_path, timing.Block("safebody_comparator16", tmp_path, tmp_path / "case.sdc"))


# ------------------------------------------------------------------------------
# Liberty pin capacitances
# ------------------------------------------------------------------------------

def test_pin_capacitances(pins):
    assert pins[("safebody__gt1_1", "B")] == {"rise": 2.06058, "fall": 2.0602}
    assert ("safebody__gt1_1", "Y") not in pins


def test_pin_without_capacitance_fails(tmp_path):
    path = tmp_path / "broken.lib"
    path.write_text(LIBERTY.read_text().replace("rise_capacitance : 2.06058;", "", 1))
    with pytest.raises(ValueError, match="safebody__gt1_1 pin B has no rise_capacitance"):
        read_pin_capacitances(path)


# ------------------------------------------------------------------------------
# OpenSTA's derate convention
# ------------------------------------------------------------------------------

def test_opensta_derates_by_the_input_edge(tmp_path):
    """benches/history.py keys each derate by the arc's input edge, which is
    how OpenSTA applies it; an inverter's output fall takes the rise value."""
    (tmp_path / "one.v").write_text(
        "module one (input a, output y);\n"
        "  safebody__inv_1 inverter (.A(a), .Y(y));\n"
        "endmodule\n")
    reports = {}
    lines = [f"read_liberty {ROOT / 'lib' / 'safebody_tt_027C.lib'}",
             "read_verilog one.v", "link_design one",
             "set_input_transition 8 [all_inputs]", "set_load 14 [all_outputs]"]
    for mode in ("plain", "derated"):
        if mode == "derated":
            lines += ["set_timing_derate -late -cell_delay -rise 3.0 [get_lib_cells */safebody__inv_1]",
                      "set_timing_derate -late -cell_delay -fall 1.0 [get_lib_cells */safebody__inv_1]"]
        for edge in ("rise", "fall"):
            reports[mode, edge] = tmp_path / f"{mode}.{edge}.rpt"
            lines.append(f"report_checks -path_delay max -{edge}_to [get_ports y] -unconstrained "
                         f"-format full -digits 3 > {reports[mode, edge].name}")
    (tmp_path / "derate.tcl").write_text("\n".join(lines) + "\n")
    result = subprocess.run(["sta", "-no_init", "-exit", "derate.tcl"], cwd=tmp_path,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr

    arrival = {key: timing.read_points(path)[3] for key, path in reports.items()}
    assert arrival["derated", "fall"] == pytest.approx(3.0 * arrival["plain", "fall"], rel=1e-3)
    assert arrival["derated", "rise"] == pytest.approx(arrival["plain", "rise"], rel=1e-3)
