# ==============================================================================
# test_kit.py    Kit comparison bench against made-up and finer runs
# ==============================================================================

import importlib.util
import math
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from safebody import characterise, functions, spice
from safebody.characterise import Arc

ROOT    = Path(__file__).resolve().parents[1]
LIMITS  = ROOT / "signoff" / "safebody.limits.toml"
TT      = spice.CORNERS["tt_027C"]
SS      = spice.CORNERS["ss_m40C"]
KIT_XOR = "sky130_fd_sc_hd__xor2_1"


def load(name):
    spec = importlib.util.spec_from_file_location(f"{name}_bench", ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


kit = load("kit")

RISE_FALL = Arc("A", "rise", (), "Y", "fall")
FALL_RISE = Arc("A", "fall", (), "Y", "rise")


def cell(name, delays, energies=(1.0, 1.0), crossed=(True, True)):
    """A made-up cell with one pin's two arcs, delays in ns and energies in fJ."""
    arcs = [kit.ArcResult(name, arc, delay * 1e-9, cross, energy, cross)
            for arc, delay, energy, cross in zip((RISE_FALL, FALL_RISE), delays, energies, crossed)]
    return kit.CellResult(name, arcs, 1e-9)


def limit(row, bound):
    rows = {spec["name"]: spec for spec in tomllib.loads(LIMITS.read_text())["spec"]}
    return rows[row][bound]


def no_signoff(monkeypatch):
    for name in ("CORNER", "PROCESS", "VDD", "TEMP", "HEADER", "NETLIST", "DIR"):
        monkeypatch.delenv(f"SIGNOFF_{name}", raising=False)


# ------------------------------------------------------------------------------
# Least speedup and greatest energy ratio
# ------------------------------------------------------------------------------

def test_speedup_is_the_least_over_cells_in_either_order():
    reference = cell(KIT_XOR, (400, 1000), (1.0, 1.0))
    comparisons = [kit.Comparison(cell("safebody__inv_1", (10, 20)), reference),      # 50
                   kit.Comparison(cell("safebody__xor2_1", (100, 250)), reference),   # 4
                   kit.Comparison(cell("safebody__gt1_1", (125, 50)), reference)]     # 8
    for order in (comparisons, comparisons[::-1]):
        assert kit.least_speedup(order) is comparisons[1]
        assert kit.figures(order)["speedup"] == pytest.approx(4.0)


def test_worst_arc_is_the_slower_of_two_in_either_order():
    assert cell("a", (30, 20)).worst.delay == pytest.approx(30e-9)
    assert cell("a", (20, 30)).worst.delay == pytest.approx(30e-9)


def test_energy_ratio_is_the_greatest_over_cells_in_either_order():
    reference = cell(KIT_XOR, (400, 1000), (0.5, 1.5))                              # 2 fJ
    comparisons = [kit.Comparison(cell("safebody__inv_1", (10, 20), (1.0, 2.0)), reference),    # 1.5
                   kit.Comparison(cell("safebody__xor2_1", (10, 20), (4.0, 3.0)), reference),   # 3.5
                   kit.Comparison(cell("safebody__gt1_1", (10, 20), (2.0, 3.0)), reference)]    # 2.5
    for order in (comparisons, comparisons[::-1]):
        assert kit.greatest_energy_ratio(order) is comparisons[1]
        assert kit.figures(order)["energy_ratio"] == pytest.approx(3.5)


@pytest.mark.parametrize("ratio, meets", [(0.99, False), (1.01, True)])
def test_speedup_just_past_the_limit(ratio, meets):
    reference = cell(KIT_XOR, (100 * ratio, 10))
    comparisons = [kit.Comparison(cell("safebody__xor2_1", (100, 50)), reference),
                   kit.Comparison(cell("safebody__inv_1", (10, 10)), reference)]
    found = kit.figures(comparisons)
    assert found["speedup"] == pytest.approx(ratio)
    assert (found["speedup"] >= limit("kit_speedup", "min")) is meets
    assert f"speedup = {ratio:g}" in kit.figure_lines(found)


@pytest.mark.parametrize("ratio, meets", [(0.99, True), (1.01, False)])
def test_energy_ratio_just_past_the_limit(ratio, meets):
    reference = cell(KIT_XOR, (100, 10), (1.0, 1.0))
    comparisons = [kit.Comparison(cell("safebody__xor2_1", (10, 10), (ratio, ratio)), reference)]
    found = kit.figures(comparisons)
    assert found["energy_ratio"] == pytest.approx(ratio)
    assert (found["energy_ratio"] <= limit("kit_energy", "max")) is meets


def test_a_kit_cell_that_never_crossed_clears_the_crossed_figure():
    late = cell(KIT_XOR, (400, 50e6), crossed=(True, False))
    found = kit.figures([kit.Comparison(cell("safebody__xor2_1", (10, 20)), late)])
    assert found["crossed"] == 0
    assert found["speedup"] == pytest.approx(50e6 / 20)


def test_a_cell_whose_outputs_lead_their_inputs_has_no_worst_delay():
    with pytest.raises(kit.BenchError, match="is not positive"):
        cell("safebody__inv_1", (-2, -1)).worst


def test_a_pin_without_its_opposite_edge_has_no_energy():
    one = kit.CellResult("a", [kit.ArcResult("a", RISE_FALL, 1e-9, True, 1.0, True)], 1e-9)
    with pytest.raises(kit.BenchError, match="not a rise and a fall"):
        one.energy


# ------------------------------------------------------------------------------
# One arc from a made-up waveform
# ------------------------------------------------------------------------------

VDD = 0.5


def waveform(output_end, stop=1e-3):
    """A rising input at 1 ns and an output that falls linearly to OUTPUT_END by STOP."""
    times = [0.0, 1e-9, 2e-9, stop / 2, stop]
    return {"time":   times,
            "v(a)":   [0.0, 0.0, VDD, VDD, VDD],
            "v(y)":   [VDD, VDD, VDD, (VDD + output_end) / 2, output_end],
            "i(vdd)": [-1e-12, -1e-12, -3e-12, -2e-12, -1e-12]}


def dut(is_kit):
    function = functions.function_of("inv")
    return kit.Dut("made_up", function, "made_up", ("A", "Y", "VDD", "VSS"), "", (), None, is_kit)


STATES = {"0": characterise.State(1e-12, 0.0, None, {"Y": VDD}),
          "1": characterise.State(1e-12, 0.0, None, {"Y": 0.0})}


def test_an_uncrossed_kit_arc_takes_the_window_and_is_flagged():
    stop = 1e-3
    result = kit.measure_arc(waveform(0.3, stop), dut(True), RISE_FALL, STATES, VDD, "made-up arc")
    assert not result.crossed and not result.converged
    t_in = 1.5e-9
    assert result.delay == pytest.approx(stop - t_in)
    assert result.delay > 0


def test_an_uncrossed_glbb_arc_fails_the_bench():
    with pytest.raises(kit.BenchError, match="never crosses"):
        kit.measure_arc(waveform(0.3), dut(False), RISE_FALL, STATES, VDD, "made-up arc")


@pytest.mark.parametrize("low, passes", [(0.0499, True), (0.0501, False)])
def test_an_output_off_its_function_level_fails(low, passes):
    states = {"0": characterise.State(1e-12, 0.0, None, {"Y": VDD}),
              "1": characterise.State(1e-12, 0.0, None, {"Y": low})}
    if passes:
        kit.check_levels(dut(True), states, VDD, "made-up cell")
    else:
        with pytest.raises(kit.BenchError, match="with inputs 1, Y rests at 0.0501 V, not at 0 V"):
            kit.check_levels(dut(True), states, VDD, "made-up cell")


def test_window_energy_by_hand():
    # Supply current over the final leakage of 1 pA, by trapezoids:
    # 1 to 2 ns 1 pA, 2 ns to 0.5 ms from 2 pA to 1 pA, then 1 pA to 0;
    # the output falls, so the load takes nothing from VDD.
    columns = waveform(0.3)
    excess = 0.5 * (0 + 2e-12) * 1e-9 + 0.5 * (2e-12 + 1e-12) * (0.5e-3 - 2e-9) + 0.5 * (1e-12 + 0) * 0.5e-3
    energy = kit.window_energy(columns, RISE_FALL, VDD, STATES["1"], "made-up arc")
    assert energy == pytest.approx(VDD * excess * 1e15, rel=1e-6)


# ------------------------------------------------------------------------------
# Missing and wrong inputs
# ------------------------------------------------------------------------------

def test_a_kit_cell_that_the_kit_lacks_fails_with_its_name():
    with pytest.raises(kit.BenchError, match="has no subcircuit nokit__xor2_1"):
        kit.kit_dut("nokit__xor2_1")


def test_the_bench_fails_on_a_kit_cell_that_the_kit_lacks(monkeypatch, tmp_path, capsys):
    monkeypatch.chdir(ROOT)
    no_signoff(monkeypatch)
    monkeypatch.setattr(kit, "OUTPUT", tmp_path)
    monkeypatch.setitem(kit.COUNTERPARTS, "safebody__xor2_1", ("nokit__xor2_1",))
    assert kit.main(["--corner", "tt_027C"]) == 1
    assert "has no subcircuit nokit__xor2_1" in capsys.readouterr().err
    assert not list(tmp_path.glob("*.csv"))


def test_a_kit_cell_with_other_ports_is_refused(tmp_path):
    library = tmp_path / "cells.spice"
    library.write_text(".subckt sky130_fd_sc_hd__inv_1 A KAPWR VGND VNB VPB VPWR Y\n.ends\n")
    with pytest.raises(kit.BenchError, match="has ports A KAPWR"):
        kit.kit_dut("sky130_fd_sc_hd__inv_1", library)


def test_a_missing_kit_library_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.BenchError, match="cell library .* is missing"):
        kit.kit_library()


def test_a_missing_netlist_fails_naming_make_extracted(monkeypatch, tmp_path):
    no_signoff(monkeypatch)
    monkeypatch.setattr(kit.history, "EXTRACTED", tmp_path)
    with pytest.raises(kit.BenchError, match="missing; run make extracted"):
        kit.glbb_dut("safebody__xor2_1")


def test_a_garbled_netlist_voids_the_run_and_fails(tmp_path):
    good = kit.kit_dut("sky130_fd_sc_hd__inv_1")
    garbled = kit.Dut(good.name, good.function, good.subckt, good.ports,
                      good.text.replace("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nokit_nfet"), (), None, True)
    with pytest.raises(kit.BenchError):
        kit.simulate(garbled, TT, tmp_path)


# ------------------------------------------------------------------------------
# Against finer runs
# ------------------------------------------------------------------------------

def steps(path):
    """Times of a run's rows."""
    return [float(line.split()[0]) for line in Path(path).read_text().splitlines()[1:]]


def finer_delay(dut, corner, folder):
    """Worst delay of the bench's run, and of the same arc with a tenfold finer largest step.

    The second run ends at three times the delay, since a step limit over
    the whole 50 ms window would take minutes, and its delay is read here
    from its waveform.
    """
    first = kit.simulate(dut, corner, folder / "bench")
    number = first.arcs.index(first.worst)
    arc = first.worst.arc
    start = characterise.EDGE_NS * 1e-9
    times = steps(folder / "bench" / f"run_{number:04d}.txt")
    end = start + 1.5 * first.worst.delay
    step = max(b - a for a, b in zip(times, times[1:]) if b >= start and a <= end)

    finer = folder / "finer"
    finer.mkdir(parents=True)
    (finer / characterise.NETLIST_COPY).write_text(dut.text)
    text = kit.deck(dut, corner, [arc], maximum_step=step / 10, window=3 * first.worst.delay)
    spice.run(text, finer, ["done_0000"])
    saved = characterise.probes(dut.function, dut)
    columns = characterise.read_waveform(finer / "run_0000.txt", saved, "finer run")
    level = kit.HALF * corner.vdd
    t_in = characterise.crossing(columns["time"], columns[f"v({arc.pin.lower()})"], level, arc.edge, start, "in")
    t_out = characterise.crossing(columns["time"], columns[f"v({arc.output.lower()})"], level, arc.output_edge,
                                  start, "out")
    return first.worst.delay, t_out - t_in, step


def test_kit_and_glbb_delays_hold_at_a_tenfold_finer_step(tmp_path):
    # The kit's xor2_1 at ss_m40C takes about 15 ms; the GLBB xnor2_1 there
    # gives the least speedup.
    jobs = [kit.kit_dut(KIT_XOR), kit.glbb_dut("safebody__xnor2_1")]
    with ThreadPoolExecutor(max_workers=2) as pool:
        found = list(pool.map(lambda job: finer_delay(job, SS, tmp_path / job.name), jobs))
    for job, (bench, finer, step) in zip(jobs, found):
        assert bench == pytest.approx(finer, rel=0.01), f"{job.name}: {bench} s against {finer} s, step {step} s"


def test_kit_leakage_equals_a_second_simulation(tmp_path):
    # The kit's inv_1 straight from the kit's library, its pins in the
    # library's order A VGND VNB VPB VPWR Y, at each input level
    name = "sky130_fd_sc_hd__inv_1"
    bench = kit.simulate(kit.kit_dut(name), TT, tmp_path / "bench")
    deck = spice.header(TT, title="kit inv_1 leakage") + "\n".join([
        f".include {kit.kit_library()}",
        "VDD VDD 0 {vdd}",
        "VA A 0 0",
        f"X1 A 0 0 VDD VDD Y {name}",
        ".control",
        "op",
        'echo "low = $&i(vdd)"',
        f"alter VA dc = {TT.vdd}",
        "op",
        'echo "high = $&i(vdd)"',
        "quit",
        ".endc",
        ".end",
    ]) + "\n"
    figures = spice.run(deck, tmp_path / "second", ["low", "high"])
    second = -(figures["low"] + figures["high"]) / 2
    assert second > 0
    assert bench.leakage == pytest.approx(second, rel=0.01), (bench.leakage, second)


def test_kit_energy_holds_at_tenfold_tighter_tolerances(tmp_path):
    tighter = "method=gear reltol=1e-5 abstol=1e-17 chgtol=1e-17 trtol=0.15"
    dut_ = kit.kit_dut(KIT_XOR)
    with ThreadPoolExecutor(max_workers=2) as pool:
        bench, tight = pool.map(lambda job: kit.simulate(dut_, SS, tmp_path / job[0], options=job[1]),
                                [("bench", characterise.TRANSIENT), ("tight", tighter)])
    assert math.isfinite(bench.energy) and bench.energy > 0
    assert bench.energy == pytest.approx(tight.energy, rel=0.05)
