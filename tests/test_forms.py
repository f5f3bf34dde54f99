# ==============================================================================
# test_forms.py    Form bench: time step, worst, pick and failures
# ==============================================================================

import importlib.util
import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from safebody import circuits, spice

ROOT = Path(__file__).resolve().parents[1]


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


forms = load("forms")

CORNER = spice.CORNERS["tt_027C"]
SLEW   = 14e-9


@pytest.fixture(scope="module")
def gt1_files(tmp_path_factory):
    topology = circuits.form("gt1", "direct")
    return topology, forms.write_netlists(topology, tmp_path_factory.mktemp("gt1"))


def summary(settled, history, twin, ratio):
    return forms.Summary(settled, history, twin, ratio)


# ------------------------------------------------------------------------------
# Time step
# ------------------------------------------------------------------------------

def test_settled_delay_holds_at_a_tenfold_finer_step(gt1_files, tmp_path):
    topology, files = gt1_files
    runs = {finer: forms.FormRun(topology, files, CORNER, SLEW, (forms.CDL,), tmp_path / f"finer_{finer}")
            for finer in (1, 10)}
    workers = min(2, len(os.sched_getaffinity(0)))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = {finer: pool.submit(forms.settle, run, finer) for finer, run in runs.items()}
        results = {finer: job.result()[0]["cdl"] for finer, job in jobs.items()}
    coarse, fine = results[1], results[10]
    assert set(coarse) == {arc.name for arc in forms.arcs("gt1")}
    for name in coarse:
        assert 1e-9 < fine[name] < 1e-6, (name, fine[name])
        assert coarse[name] == pytest.approx(fine[name], rel=0.01), name


# ------------------------------------------------------------------------------
# Arcs
# ------------------------------------------------------------------------------

def test_arcs_are_the_pin_edges_that_move_y():
    assert len(forms.arcs("xor2")) == 8
    assert len(forms.arcs("xnor2")) == 8
    gt1 = {arc.name: arc.output for arc in forms.arcs("gt1")}
    assert gt1 == {"a_rise_b0": "rise", "a_fall_b0": "fall", "b_rise_a1": "fall", "b_fall_a1": "rise"}


def test_opposite_arc_starts_where_the_arc_ends():
    for arc in forms.arcs("xor2"):
        assert arc.opposite.vector("before") == arc.vector("after")
        assert arc.opposite.opposite == arc


def test_gate_nets_leave_out_stack_nodes():
    assert forms.gate_nets(circuits.form("xor2", "direct")) == ["AN", "BN", "Y", "YN"]
    assert forms.gate_nets(circuits.form("xnor2", "kit_like")) == ["NAND", "Y", "YN"]


# ------------------------------------------------------------------------------
# Worst and pick
# ------------------------------------------------------------------------------

def test_worst_is_the_greatest_in_both_orders():
    assert forms.worst([1.0, 2.0], "x") == 2.0
    assert forms.worst([2.0, 1.0], "x") == 2.0
    with pytest.raises(forms.BenchError, match="no figure"):
        forms.worst([], "x")


def test_worst_history_takes_the_greatest_interval_in_both_orders():
    assert forms.worst_history({0.0: 3.0, 1e-6: 5.0}, "x") == (5.0, 1e-6)
    assert forms.worst_history({1e-6: 3.0, 0.0: 5.0}, "x") == (5.0, 0.0)


def test_history_ratio_is_taken_arc_by_arc():
    settled = {"a": 1.0, "b": 2.0}
    history = {"a": 3.0, "b": 1.0}
    twin = {"a": 2.0, "b": 4.0}
    s = forms.summarise(settled, history, twin, "x")
    assert (s.worst_settled, s.worst_history, s.worst_twin) == (2.0, 3.0, 4.0)
    assert s.history_ratio == 1.5
    assert s.pick_figure == 0.75

    # the same arcs in the other order
    swapped = forms.summarise(dict(reversed(settled.items())), dict(reversed(history.items())),
                              dict(reversed(twin.items())), "x")
    assert swapped == s


def test_pick_figure_takes_the_worse_of_settled_and_history():
    assert summary(4.0, 2.0, 8.0, 0.5).pick_figure == 0.5
    assert summary(2.0, 4.0, 8.0, 0.5).pick_figure == 0.5


def test_summary_refuses_unequal_arcs():
    with pytest.raises(forms.BenchError, match="differ"):
        forms.summarise({"a": 1.0}, {"b": 1.0}, {"a": 1.0}, "x")
    with pytest.raises(forms.BenchError, match="differ"):
        forms.summarise({}, {}, {}, "x")


def test_pick_takes_the_least_of_the_larger_corner_in_both_orders():
    one = {"tt_027C": summary(1, 1, 2, 0.9), "ss_m40C": summary(3, 3, 4, 0.9)}    # 0.5, 0.75
    two = {"tt_027C": summary(7, 7, 10, 0.9), "ss_m40C": summary(6, 6, 10, 0.9)}  # 0.7, 0.6
    assert forms.pick({"one": one, "two": two}) == "two"
    assert forms.pick({"two": two, "one": one}) == "two"


def test_pick_needs_the_history_row_at_every_corner():
    fast = {"tt_027C": summary(1, 1, 10, 0.5), "ss_m40C": summary(1, 1, 10, 1.0 + 1e-9)}
    slow = {"tt_027C": summary(9, 9, 10, 0.5), "ss_m40C": summary(9, 9, 10, 1.0)}
    assert forms.pick({"fast": fast, "slow": slow}) == "slow"
    assert forms.pick({"slow": slow, "fast": fast}) == "slow"
    assert forms.pick({"fast": fast}) is None


# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------

def test_missing_netlist_fails(tmp_path):
    arc = forms.arcs("gt1")[0]
    probe = forms.Probe("cdl_x", arc, "safebody__gt1_1", forms.CDL, arc.vector("before"), (1e-8,))
    with pytest.raises(forms.BenchError, match="missing"):
        forms.deck(CORNER, [(tmp_path / "none.cdl", "safebody__gt1_1")], [probe], SLEW, 1e-6,
                   forms.TIMING[CORNER.name])


def test_netlist_without_the_cell_fails(gt1_files):
    _, files = gt1_files
    path, _ = files["glbb"]
    with pytest.raises(forms.BenchError, match="no subcircuit"):
        forms.checked_netlist(path, "safebody__xor2_1")


def test_delay_that_never_crosses_fails(gt1_files, tmp_path):
    # B rising with A low leaves Y low, so Y never falls
    _, files = gt1_files
    arc = forms.Arc("B", "rise", "fall", "A", 0)
    path, cell = files["glbb"]
    probe = forms.Probe("cdl_b_rise_a0", arc, cell, forms.CDL, arc.vector("before"), (2e-8,))
    text = forms.deck(CORNER, [(path, cell)], [probe], SLEW, 2e-6, forms.TIMING[CORNER.name])
    with pytest.raises(forms.BenchError, match="never crossed half supply on b_rise_a0"):
        forms.run_deck(text, tmp_path, [probe], "gt1 test")


def test_crossing_before_the_edge_fails():
    arc = forms.arcs("gt1")[0]
    probe = forms.Probe("cdl_a_rise_b0", arc, "cell", forms.CDL, arc.vector("before"), (1e-6,))
    ramp = forms.ramp_length(SLEW)
    assert forms.delays({"cdl_a_rise_b0": 1e-9}, [probe], SLEW, "x") == {"cdl_a_rise_b0": 1e-9}
    with pytest.raises(forms.BenchError, match="never crossed half supply after the edge on a_rise_b0"):
        forms.delays({"cdl_a_rise_b0": -ramp}, [probe], SLEW, "x")


# ------------------------------------------------------------------------------
# Full levels
# ------------------------------------------------------------------------------

def table(path, rows):
    path.write_text(" time v(y1) v(xd1.yn)\n" + "\n".join(" ".join(f"{v:e}" for v in row) for row in rows) + "\n")
    return path


def test_full_levels_are_the_last_entry_into_the_band(tmp_path):
    # y1 enters the band of 10 mV at 3.5 ns and yn at 2.95 ns; the edge is at 1 ns
    path = table(tmp_path / "levels.txt", [
        (0e-9, 0.00, 0.50), (1e-9, 0.10, 0.50), (2e-9, 0.40, 0.20),
        (3e-9, 0.48, 0.00), (4e-9, 0.50, 0.00), (5e-9, 0.50, 0.00),
    ])
    times = forms.full_level_times(path, ["y1", "xd1.yn"], 1e-9, 0.5, "x")
    assert times["y1"] == pytest.approx(2.5e-9)
    assert times["xd1.yn"] == pytest.approx(1.95e-9)
    assert max(times.values()) == times["y1"]


def test_net_away_from_both_rails_fails(tmp_path):
    path = table(tmp_path / "levels.txt", [(0.0, 0.0, 0.5), (1e-9, 0.3, 0.5)])
    with pytest.raises(forms.BenchError, match="y1 ends at 0.3000 V"):
        forms.full_level_times(path, ["y1"], 0.0, 0.5, "x")


def test_missing_or_garbled_waveform_table_fails(tmp_path):
    with pytest.raises(forms.BenchError, match="missing"):
        forms.full_level_times(tmp_path / "none.txt", ["y1"], 0.0, 0.5, "x")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" time v(y1)\n0 0.5\n1e-9 nan-ish\n")
    with pytest.raises(forms.BenchError, match="not numbers"):
        forms.full_level_times(garbled, ["y1"], 0.0, 0.5, "x")
    path = table(tmp_path / "levels.txt", [(0.0, 0.0, 0.5), (1e-9, 0.5, 0.0)])
    with pytest.raises(forms.BenchError, match="no column"):
        forms.full_level_times(path, ["y2"], 0.0, 0.5, "x")
