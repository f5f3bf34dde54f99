# ==============================================================================
# test_bbg.py    Body-level bench against made-up and simulated cases
# ==============================================================================

import importlib.util
import shutil
from pathlib import Path

import pytest

from safebody import fit, model, spice

ROOT       = Path(__file__).resolve().parents[1]
EXTRACTED  = ROOT / "build" / "extracted"
FIT_TABLE  = ROOT / "build" / "model" / "fit.csv"
CORNER     = spice.CORNERS["tt_027C"]


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bbg = load("bbg")


def level(cell, state, output, simulated, node, closed=0.5):
    return bbg.Level(cell, state, output, simulated, node, closed, 1e-6, True)


# ------------------------------------------------------------------------------
# Greatest error over cells
# ------------------------------------------------------------------------------

def test_greatest_node_error_is_picked_over_cells_in_either_order():
    small = level("safebody__inv_1", "0", 1, 0.455, 0.458)         # 3 mV
    large = level("safebody__xor2_1", "01", 1, 0.402, 0.420)       # 18 mV
    for order in ([small, large], [large, small]):
        assert bbg.greatest(order, 1, "node") is large
        assert bbg.figures_of(order + [level("safebody__inv_1", "1", 0, 0.01, 0.01)])["vh_error_mv"] is large


def test_greatest_closed_error_is_picked_apart_from_the_node_error():
    first = level("safebody__inv_1", "1", 0, 0.010, 0.011, closed=0.000)     # closed 10 mV
    second = level("safebody__gt1_1", "00", 0, 0.030, 0.020, closed=0.015)   # closed 15 mV, node 10 mV
    for order in ([first, second], [second, first]):
        assert bbg.greatest(order, 0, "closed") is second
        assert bbg.greatest(order, 0, "node") is second


def test_an_error_just_past_the_limit_is_reported_as_it_is():
    over = level("safebody__inv_1", "0", 1, 0.40000, 0.45001)
    figures = bbg.figures_of([over, level("safebody__inv_1", "1", 0, 0.0, 0.0)])
    assert bbg.value_of("vh_error_mv", figures["vh_error_mv"]) == pytest.approx(50.01)


def test_no_state_with_the_output_high_is_an_error():
    with pytest.raises(bbg.BenchError, match="no input state"):
        bbg.greatest([level("safebody__inv_1", "1", 0, 0.0, 0.0)], 1, "node")


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def test_a_missing_fit_table_names_make_fit(tmp_path):
    with pytest.raises(bbg.BenchError, match="make fit"):
        bbg.parameters_of(CORNER, tmp_path / "fit.csv")


def test_a_corner_missing_from_the_table_is_named(tmp_path):
    table = tmp_path / "fit.csv"
    table.write_text(FIT_TABLE.read_text().replace("ss_m40C,", "ss_m41C,"))
    with pytest.raises(bbg.BenchError, match="holds no fit of ss_m40C"):
        bbg.parameters_of(spice.CORNERS["ss_m40C"], table)


def test_a_fit_at_another_temperature_is_refused(tmp_path):
    hot = spice.Corner("tt_027C", "tt", 0.5, 125)
    with pytest.raises(bbg.BenchError, match="not tt and 125 C"):
        bbg.parameters_of(hot, FIT_TABLE)


def test_a_corner_by_hand_must_be_fitted(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    assert bbg.corner_of("tt_125C") == fit.CORNERS["tt_125C"]
    with pytest.raises(bbg.BenchError, match="no corner nokit_027C"):
        bbg.corner_of("nokit_027C")
    with pytest.raises(bbg.BenchError, match="--corner was not given"):
        bbg.corner_of(None)


def test_a_bbg_with_two_pull_ups_is_refused():
    text = (EXTRACTED / "safebody__inv_1.spice").read_text()
    text = text.replace(".ends", "X9 vb A VDD vb sky130_fd_pr__pfet_01v8_hvt ad=0.2 pd=1.9 as=0.2 ps=1.9 "
                                 "w=0.42 l=0.15\n.ends")
    _, instances = model.read_instances(text, "safebody__inv_1")
    parameters = bbg.parameters_of(CORNER, FIT_TABLE)
    with pytest.raises(bbg.BenchError, match="2 pull-ups and 1 pull-downs"):
        bbg.bbg_devices(instances, "vb", parameters, "safebody__inv_1")


def test_an_output_away_from_its_level_fails(tmp_path, monkeypatch):
    def wrong(text, folder, expect):
        return {name: (0.25 if name.startswith("y_") else 0.1) for name in expect}
    monkeypatch.setattr(bbg.spice, "run", wrong)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.chdir(ROOT)
    with pytest.raises(bbg.BenchError, match="Y is at 0.2500 V, not at its level"):
        bbg.measure_cell("safebody__inv_1", CORNER, bbg.parameters_of(CORNER, FIT_TABLE), tmp_path)


# ------------------------------------------------------------------------------
# Simulated levels against a second simulation
# ------------------------------------------------------------------------------

# ngspice: the bench's operating point of inv_1, then a transient of the same
# netlist that starts with A high and settles with A low.
def test_simulated_vh_agrees_with_a_settled_transient(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.chdir(ROOT)
    levels = bbg.measure_cell("safebody__inv_1", CORNER, bbg.parameters_of(CORNER, FIT_TABLE), tmp_path / "bench")
    high = next(l for l in levels if l.output == 1)

    netlist = tmp_path / "inv_1.spice"
    shutil.copy(EXTRACTED / "safebody__inv_1.spice", netlist)
    deck = spice.header(CORNER, title="inv_1 VH by transient") + "\n".join([
        ".option method=gear reltol=1e-4 abstol=1e-16 chgtol=1e-16",
        f".include {netlist}",
        "VDD VDD 0 {vdd}",
        "VSS VSS 0 0",
        "VA A 0 PWL(0 {vdd} 1u {vdd} 1.1u 0)",
        "XDUT A Y VDD VSS safebody__inv_1",
        ".tran 1u 2m",
        ".meas tran vh_settled FIND v(xdut.vb) AT=2m",
        ".end",
    ]) + "\n"
    settled = spice.run(deck, tmp_path / "transient", ("vh_settled",))["vh_settled"]
    assert abs(settled - high.simulated) < 2e-3, f"op {high.simulated:.4f} V, transient {settled:.4f} V"
