# ==============================================================================
# test_review_benches.py    Review benches against second calculations
# ==============================================================================

import importlib.util
from pathlib import Path

import pytest

from safebody import cells, spice

ROOT = Path(__file__).resolve().parents[1]


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / "review" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


history = load("history_interval")
junctions = load("junction_count")


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    path = tmp_path_factory.mktemp("cdl") / "safebody__inv_1.cdl"
    path.write_text(cells.inv(1).views()[".cdl"])
    return path


def device_deck(corner, lines):
    return spice.header(corner, title="one device") + "\n".join(lines + [".end"]) + "\n"


# ------------------------------------------------------------------------------
# Junction count
# ------------------------------------------------------------------------------

def test_junction_current_equals_a_lone_device(netlist, tmp_path):
    figures = junctions.measure(netlist, tmp_path / "bench")
    once, twice = figures["once"], figures["twice"]

    # the same junction, biased alone at the solved VB
    area, perimeter = cells.inv(1).junctions[("MN", "source")]
    lone = device_deck(junctions.CORNER, [
        f"VB B 0 {once['vb']}",
        "VD D 0 {vdd}",
        f"XM D 0 0 B sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 AS={area} PS={perimeter} AD={area} PD={perimeter}",
        ".control", "op",
        'echo "ibs = $&@m.xm.msky130_fd_pr__nfet_01v8_lvt[ibs]"',
        ".endc",
    ])
    alone = spice.run(lone, tmp_path / "lone", ("ibs",))
    assert once["transistor_junction_na"] == pytest.approx(alone["ibs"], rel=0.01)

    # the added diode conducts forward and pulls VB down
    assert twice["diode_na"] > 0
    assert twice["vb"] < once["vb"]


def test_junction_bench_without_netlist_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="missing"):
        junctions.measure(tmp_path / "none.cdl", tmp_path)


# ------------------------------------------------------------------------------
# History interval
# ------------------------------------------------------------------------------

def test_settled_fall_agrees_with_hand_calculation(netlist, tmp_path):
    figures = history.measure(netlist, tmp_path / "bench", {"full": 210e-9})
    settled = figures["settled"]

    # 8 fF moved by 0.25 V at the nfet's current halfway down, with the body
    # where the input's edge has kicked it at the output's crossing
    corner = history.CORNER
    current = device_deck(corner, [
        f"VB B 0 {settled['vb_at_cross']}",
        "VG G 0 {vdd}",
        "VD D 0 0.375",
        "XM D G 0 B sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 AS=0.126 PS=1.44 AD=0.126 PD=1.44",
        ".control", "op",
        'echo "id = $&@m.xm.msky130_fd_pr__nfet_01v8_lvt[id]"',
        ".endc",
    ])
    drain = spice.run(current, tmp_path / "current", ("id",))["id"]
    hand = 8e-15 * 0.25 / drain
    assert 0.7 <= settled["fall_delay"] / hand <= 1.5

    # a body left low by the rise slows the fall
    assert figures["full"]["fall_delay"] > 2 * settled["fall_delay"]


def test_history_bench_without_netlist_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="missing"):
        history.measure(tmp_path / "none.cdl", tmp_path)
