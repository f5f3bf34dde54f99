# ==============================================================================
# test_spice.py    Body levels of inv_1's CDL in ngspice
# ==============================================================================

import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from safebody import circuits, spice
from safebody.views.cdl import cdl_text

ROOT = Path(__file__).resolve().parents[1]
CELL = "safebody__inv_1"


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    path = tmp_path_factory.mktemp("cdl") / f"{CELL}.cdl"
    path.write_text(cdl_text(circuits.inv(1)))
    return path


def settle_deck(netlist, corner, stop):
    """VB after the input falls from high, from the VL operating point."""
    return spice.header(corner, title="inv_1 body settling") + "\n".join([
        f".include {netlist}",
        "VDD VDD 0 {vdd}",
        "VSS VSS 0 0",
        "VA A 0 PWL(0 {vdd} 1u {vdd} 1.001u 0)",
        f"XDUT A Y VDD VSS {CELL}",
        f".tran 1u {stop}",
        ".control",
        "set num_threads=1",
        "run",
        "meas tran vb_start find v(xdut.vb) at=0.9u",
        f"meas tran vb_end find v(xdut.vb) at={stop}",
        ".endc",
        ".end",
    ]) + "\n"


@pytest.fixture(scope="module")
def levels(netlist, tmp_path_factory):
    """One thread a run, the runs side by side."""
    folder = tmp_path_factory.mktemp("levels")
    jobs = {
        ("ss_m40C", "1e-18"): (spice.CORNERS["ss_m40C"], "1e-18"),
        ("ss_m40C", "1e-21"): (spice.CORNERS["ss_m40C"], "1e-21"),
        ("tt_027C", "1e-18"): (spice.CORNERS["tt_027C"], "1e-18"),
    }
    with ThreadPoolExecutor(max_workers=4) as pool:
        futures = {key: pool.submit(spice.body_levels, netlist, CELL, corner, folder / f"{key[0]}_{key[1]}", gmin)
                   for key, (corner, gmin) in jobs.items()}
        settle = pool.submit(spice.run, settle_deck(netlist, spice.CORNERS["tt_027C"], "2m"),
                             folder / "settle", ("vb_start", "vb_end"))
        result = {key: future.result() for key, future in futures.items()}
        result["settle"] = settle.result()
    return result


# ------------------------------------------------------------------------------
# Design review R4: gmin does not set VB
# ------------------------------------------------------------------------------

def test_gmin_moves_body_at_most_5_mv(levels):
    coarse, fine = levels[("ss_m40C", "1e-18")], levels[("ss_m40C", "1e-21")]
    for name in ("vh", "vl"):
        assert abs(coarse[name] - fine[name]) <= 0.005, (name, coarse[name], fine[name])


def test_body_levels_printed(levels, capsys):
    with capsys.disabled():
        for corner in ("tt_027C", "ss_m40C"):
            figures = levels[(corner, "1e-18")]
            print(f"\ninv_1 CDL {corner}: VH = {figures['vh']:.4f} V, VL = {figures['vl']:.4f} V")
    for corner in ("tt_027C", "ss_m40C"):
        figures = levels[(corner, "1e-18")]
        assert figures["vh_out"] > 0.45 and figures["vl_out"] < 0.05
        assert figures["vh"] > figures["vl"] + 0.25


def test_transient_settles_to_the_op_levels(levels):
    # a second simulation of the same figures, from the other level
    op, settle = levels[("tt_027C", "1e-18")], levels["settle"]
    assert abs(settle["vb_start"] - op["vl"]) <= 0.002
    assert abs(settle["vb_end"] - op["vh"]) <= 0.002


# ------------------------------------------------------------------------------
# Corners and runner
# ------------------------------------------------------------------------------

def test_corners_equal_the_locked_limits():
    limits = tomllib.loads((ROOT / "signoff" / "safebody.limits.toml").read_text())
    locked = {c["name"]: (c["process"], c["vdd"], c["temp"]) for c in limits["corner"]}
    ours = {c.name: (c.process, c.vdd, c.temp) for c in spice.CORNERS.values()}
    assert ours == locked


def test_garbled_deck_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        spice.run("* garbled\nR1 a\n.op\n.end\n", tmp_path, ("x",))


def test_missing_figure_fails(tmp_path):
    deck = "* no figure\nR1 a 0 1k\nV1 a 0 1\n.control\nop\necho \"y = 1\"\n.endc\n.end\n"
    with pytest.raises(spice.SpiceError, match="no figure for x"):
        spice.run(deck, tmp_path, ("x",))


def test_repeated_figure_fails(tmp_path):
    deck = "* twice\nR1 a 0 1k\nV1 a 0 1\n.control\nop\necho \"x = 1\"\necho \"x = 2\"\n.endc\n.end\n"
    with pytest.raises(spice.SpiceError, match="printed twice"):
        spice.run(deck, tmp_path, ("x",))


def test_figure_is_read(tmp_path):
    deck = "* one\nR1 a 0 1k\nV1 a 0 1\n.control\nop\necho \"x = $&v(a)\"\n.endc\n.end\n"
    assert spice.run(deck, tmp_path, ("x",)) == {"x": 1.0}


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="missing"):
        spice.body_levels(tmp_path / "none.cdl", CELL, spice.CORNERS["tt_027C"], tmp_path)


def test_missing_kit_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(spice.SpiceError, match="PDK_ROOT"):
        spice.model_library()


def test_wrong_kit_fails(monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(spice.SpiceError, match="missing"):
        spice.model_library()


def test_unknown_process_fails():
    with pytest.raises(spice.SpiceError, match="unknown process"):
        spice.header(spice.Corner("nokit_corner", "xx", 0.5, 27))
