# ==============================================================================
# test_review_benches.py    Review benches against second calculations
# ==============================================================================

import importlib.util
from concurrent.futures import ThreadPoolExecutor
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


# ------------------------------------------------------------------------------
# Body kick
# ------------------------------------------------------------------------------

kick = load("body_kick")


def waveform_deck(netlist, rising, step):
    """Y and VB around a 1 ns input edge at 1 us, written out sample by sample."""
    start, end = ("0", "{vdd}") if rising else ("{vdd}", "0")
    return spice.header(spice.CORNERS["ss_m40C"], title="inv_1 body kick waveform") + "\n".join([
        f".include {netlist}",
        "VDD VDD 0 {vdd}",
        "VSS VSS 0 0",
        f"VA A 0 PWL(0 {start} 1u {start} 1.001u {end})",
        "XDUT A Y VDD VSS safebody__inv_1",
        "CL Y 0 8f",
        f".tran {step} 1.5u 0 {step}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "run",
        "wrdata wave.txt v(y) v(xdut.vb)",
        'echo "written = 1"',
        ".endc",
        ".end",
    ]) + "\n"


def waveform_figures(path, rising):
    """VB before the edge, at its extreme until Y crosses 0.25 V, and there."""
    time, y, vb = zip(*([float(word) for word in line.split()] for line in path.read_text().splitlines()))
    edge = next(i for i, t in enumerate(time) if t >= 1e-6 - 1e-15)
    past = [i for i in range(edge, len(time)) if (y[i] < 0.25 if rising else y[i] > 0.25)][0]
    fraction = (0.25 - y[past - 1]) / (y[past] - y[past - 1])
    at_cross = vb[past - 1] + fraction * (vb[past] - vb[past - 1])
    window = list(vb[edge:past]) + [at_cross]
    return {
        "before":   vb[edge],
        "extreme":  max(window) if rising else min(window),
        "at_cross": at_cross,
        "cross":    time[past - 1] + fraction * (time[past] - time[past - 1]),
    }


def test_kick_agrees_with_a_finer_step(netlist, tmp_path):
    bench = kick.measure(netlist, tmp_path / "bench")

    # the same edges at a tenfold finer step, measured here from the samples
    fine = {}
    with ThreadPoolExecutor(max_workers=spice.workers(2)) as pool:
        jobs = {edge: pool.submit(spice.run, waveform_deck(netlist, edge == "rise", kick.STEP / 10),
                                  tmp_path / edge, ("written",))
                for edge in ("rise", "fall")}
        for edge, job in jobs.items():
            job.result()
            fine[edge] = waveform_figures(tmp_path / edge / "wave.txt", edge == "rise")

    for edge in ("rise", "fall"):
        ours, theirs = bench[edge], fine[edge]
        assert ours["vb_before"] == pytest.approx(theirs["before"], abs=0.001), edge
        assert ours["vb_extreme"] - ours["vb_before"] == pytest.approx(theirs["extreme"] - theirs["before"],
                                                                       rel=0.05), edge
        assert ours["vb_at_cross"] == pytest.approx(theirs["at_cross"], abs=0.002), edge
        assert ours["y_cross"] == pytest.approx(theirs["cross"], rel=0.02), edge

    # a rising input kicks VB up from VH, a falling one down from VL
    assert fine["rise"]["before"] > 0.4 and fine["rise"]["extreme"] > fine["rise"]["before"] + 0.05
    assert fine["fall"]["before"] < 0.05 and fine["fall"]["extreme"] < fine["fall"]["before"] - 0.05
    assert bench["rise"]["junction"] == "nfet"
    assert bench["rise"]["forward"] == pytest.approx(fine["rise"]["extreme"], abs=0.002)
    assert bench["fall"]["junction"] == "pfet"
    assert bench["fall"]["forward"] == pytest.approx(0.5 - fine["fall"]["extreme"], abs=0.002)


def test_forward_bias_follows_the_sign_of_vb():
    assert kick.forward_bias(0.001, 0.5) == ("nfet", 0.001)
    assert kick.forward_bias(-0.001, 0.5) == ("pfet", pytest.approx(0.501))
    assert kick.forward_bias(0.6, 0.5) == ("nfet", 0.6)
    assert kick.forward_bias(-0.2, 0.5) == ("pfet", pytest.approx(0.7))


def test_body_kick_without_netlist_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="missing"):
        kick.measure(tmp_path / "none.cdl", tmp_path)
