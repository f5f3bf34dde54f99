# ==============================================================================
# test_history.py    History bench figures against made-up and simulated cases
# ==============================================================================

import importlib.util
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from safebody import characterise, spice
from safebody.characterise import Arc

ROOT       = Path(__file__).resolve().parents[1]
EXTRACTED  = ROOT / "build" / "extracted"
CORNER     = spice.CORNERS["tt_027C"]


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


history = load("history")

FALL       = Arc("A", "rise", (), "Y", "fall")
RISE       = Arc("A", "fall", (), "Y", "rise")
XOR_FALL   = Arc("A", "rise", (("B", 1),), "Y", "fall")
XOR_RISE   = Arc("A", "rise", (("B", 0),), "Y", "rise")


def result(cell, arc, liberty, twin, *delays):
    """An arc's figures in ns, one history delay for each of the first intervals."""
    found = history.ArcResult(cell, arc, liberty * 1e-9, twin=twin * 1e-9)
    found.history = {interval: d * 1e-9 for interval, d in zip(history.INTERVALS, delays)}
    return found


# ------------------------------------------------------------------------------
# Greatest ratio and derates
# ------------------------------------------------------------------------------

def test_static_ratio_takes_the_greatest_arc_in_either_order():
    slow = result("safebody__inv_1", FALL, 10, 100, 90, 40)           # 0.9
    fast = result("safebody__xor2_1", XOR_FALL, 100, 200, 120, 150)  # 0.75, worst at 1 us
    for order in ([slow, fast], [fast, slow]):
        ratio, worst = history.static_ratio(order)
        assert ratio == pytest.approx(0.9)
        assert worst is slow


def test_static_ratio_just_past_one_is_reported_as_it_is():
    over = result("safebody__inv_1", FALL, 10, 100, 100.1)
    assert history.static_ratio([over])[0] == pytest.approx(1.001)


def test_derate_is_the_greatest_of_each_cell_and_edge_in_either_order():
    first = result("safebody__xor2_1", FALL, 10, 100, 30)              # 3.0
    second = result("safebody__xor2_1", XOR_FALL, 20, 100, 40, 50)     # 2.5
    rise = result("safebody__xor2_1", RISE, 10, 100, 20)               # 2.0
    other = result("safebody__inv_1", FALL, 10, 100, 70)               # 7.0
    for order in ([first, second, rise, other], [other, rise, second, first]):
        found = history.derates(order)
        assert found == {("safebody__xor2_1", "rise"): pytest.approx(3.0),
                         ("safebody__xor2_1", "fall"): pytest.approx(2.0),
                         ("safebody__inv_1", "rise"): pytest.approx(7.0)}


def test_derate_is_keyed_by_the_input_edge_over_both_senses():
    """OpenSTA derates every arc of one input edge alike, so an input rise
    that makes the output fall and one that makes it rise share a value."""
    falling = result("safebody__xor2_1", XOR_FALL, 10, 100, 20)        # 2.0
    rising = result("safebody__xor2_1", XOR_RISE, 10, 100, 35)         # 3.5
    for order in ([falling, rising], [rising, falling]):
        assert history.derates(order) == {("safebody__xor2_1", "rise"): pytest.approx(3.5)}


def test_derate_is_never_below_one():
    faster = result("safebody__gt1_1", FALL, 100, 200, 90, 99)         # 0.99
    just_over = result("safebody__gt1_1", RISE, 100, 200, 100.01)      # 1.0001
    found = history.derates([faster, just_over])
    assert found[("safebody__gt1_1", "rise")] == 1.0
    assert found[("safebody__gt1_1", "fall")] == pytest.approx(1.0001)
    assert history.rounded_up(1.00001) == pytest.approx(1.0001)


def test_derate_file_holds_one_line_a_cell_and_edge():
    text = history.derate_text({("safebody__inv_1", "fall"): 5.22601, ("safebody__inv_1", "rise"): 1.0}, CORNER)
    lines = [line for line in text.splitlines() if not line.startswith("#")]
    assert lines == [
        "set_timing_derate -late -cell_delay -fall 5.2261 [get_lib_cells safebody_tt_027C/safebody__inv_1]",
        "set_timing_derate -late -cell_delay -rise 1.0000 [get_lib_cells safebody_tt_027C/safebody__inv_1]",
    ]


# ------------------------------------------------------------------------------
# Full levels
# ------------------------------------------------------------------------------

def test_full_level_band_and_floating_nets():
    vdd = 0.5
    columns = {
        "time":        [0.0, 1.0, 2.0, 3.0, 4.0],
        "v(y)":        [0.0, 0.3, 0.489, 0.495, 0.5],     # 0.489 is just outside 2% of VDD
        "v(xdut.yn)":  [0.5, 0.2, 0.0, 0.0, 0.0],
        "v(xdut.n1)":  [0.0, 0.1, 0.2, 0.25, 0.3],        # inside a stack, ends between the rails
    }
    moment, net = history.full_level(columns, ["v(y)", "v(xdut.yn)", "v(xdut.n1)"], vdd, 0.0, "case")
    assert net == "v(y)"
    assert moment == pytest.approx(2.0 + 0.001 / 0.006)

    # just inside the band from the start
    columns["v(y)"] = [0.491, 0.5, 0.5, 0.5, 0.5]
    moment, net = history.full_level(columns, ["v(y)", "v(xdut.yn)"], vdd, 0.0, "case")
    assert net == "v(xdut.yn)"
    assert moment == pytest.approx(1.0 + 0.19 / 0.2)

    # the output itself must end at a rail
    columns["v(y)"] = [0.0, 0.2, 0.3, 0.4, 0.45]
    with pytest.raises(history.BenchError, match="v\\(y\\) ends at 0.4500 V"):
        history.full_level(columns, ["v(y)", "v(xdut.yn)"], vdd, 0.0, "case")


# ------------------------------------------------------------------------------
# Missing and garbled inputs
# ------------------------------------------------------------------------------

INV    = history.Cell("safebody__inv_1", ("A", "Y", "VDD", "VSS"), "vb", (), "", "")
NAMES  = ("safebody__inv_1", "arc A rise to Y fall", "tt_027C")
STOP   = 1e-6


def settled_run(path, rows):
    names = history.settled_probes(INV, history.functions.function_of("inv"))
    lines = [" ".join(["time"] + names)] + [" ".join(f"{v:.6e}" for v in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def read_settled(folder):
    function = history.functions.function_of("inv")
    arcs = characterise.arcs_of(function)
    runs = [history.Run(f"arc {arc.label}, settled", STOP, *arc.vectors()) for arc in arcs]
    results = {arc: history.ArcResult(INV.name, arc, 1e-9) for arc in arcs}
    return history.read_settled(folder, INV, function, arcs, runs, CORNER, results)


def test_missing_waveform_names_cell_arc_and_corner(tmp_path):
    with pytest.raises(history.BenchError) as error:
        read_settled(tmp_path)
    assert all(name in str(error.value) for name in NAMES)
    assert "run_0000.txt" in str(error.value)


def test_garbled_waveform_names_cell_arc_and_corner(tmp_path):
    settled_run(tmp_path / "run_0000.txt", [(0.0, 0.0, 0.5, 0.5, 0.4), (1e-9, 0.1, 0.5, 0.5, 0.4),
                                            (STOP, 0.5, 0.0, 0.0, 0.4)])
    text = (tmp_path / "run_0000.txt").read_text().replace("1.000000e-01", "0.1x")
    (tmp_path / "run_0000.txt").write_text(text)
    with pytest.raises(history.BenchError, match="not numbers") as error:
        read_settled(tmp_path)
    assert all(name in str(error.value) for name in NAMES)


def test_waveform_that_never_crosses_names_cell_arc_and_corner(tmp_path):
    # A rises, Y stays high
    settled_run(tmp_path / "run_0000.txt", [(0.0, 0.0, 0.5, 0.5, 0.4), (1e-8, 0.5, 0.5, 0.5, 0.4),
                                            (STOP, 0.5, 0.5, 0.5, 0.4)])
    with pytest.raises(history.BenchError, match="never crosses") as error:
        read_settled(tmp_path)
    assert all(name in str(error.value) for name in NAMES)


def test_failed_simulation_names_cell_arc_and_corner(tmp_path):
    # After the failed tran, wrdata writes the first run's plot again.
    deck = "\n".join([
        "* a deck whose second transient fails",
        "VIN_A A 0 PWL(0 0 1n 0.5)",
        "R1 A 0 1k",
        ".control",
        "set wr_singlescale", "set wr_vecnames",
        "tran 1n 10n",
        "wrdata run_0000.txt v(a)",
        'echo "done_0000 = 1"',
        "tran 1n 10n 20n",
        "wrdata run_0001.txt v(a)",
        'echo "done_0001 = 1"',
        ".endc",
        ".end",
    ]) + "\n"
    runs = [history.Run("arc A fall to Y rise, settled", 10e-9, {"A": 0}, {"A": 1}),
            history.Run("arc A rise to Y fall, settled", 20e-9, {"A": 0}, {"A": 1})]
    with pytest.raises(history.BenchError) as error:
        history.run_spice(deck, tmp_path, runs, ["v(a)"], CORNER.vdd, "safebody__inv_1 at tt_027C")
    assert all(name in str(error.value) for name in NAMES)
    assert "A fall to Y rise" not in str(error.value)


def test_runner_returns_extra_figures_and_names_a_run_without_its_file(tmp_path):
    """A run whose stop ngspice computes is judged by its file alone."""
    lines = ["* two transients, the second stop computed", "VIN_A A 0 PWL(0 0 1n 0.5)", "R1 A 0 1k",
             ".control", "set wr_singlescale", "set wr_vecnames",
             "tran 1n 10n", "wrdata run_0000.txt v(a)", 'echo "done_0000 = 1"',
             'echo "full_case = 2.5e-09"']
    runs = [history.Run("first", 10e-9, {"A": 0}, {"A": 1}), history.Run("computed", None, {"A": 0}, {"A": 0})]

    # both runs written
    good = lines + ["tran 1n 20n", "wrdata run_0001.txt v(a)", 'echo "done_0001 = 1"', ".endc", ".end"]
    found = history.run_spice("\n".join(good) + "\n", tmp_path / "good", runs, ["v(a)"], CORNER.vdd,
                              "case", ["full_case"])
    assert found["full_case"] == pytest.approx(2.5e-9)

    # the second run's transient fails and writes no file
    bad = lines + ["tran 1n 20n 30n", 'echo "done_0001 = 1"', ".endc", ".end"]
    with pytest.raises(history.BenchError, match="case, computed"):
        history.run_spice("\n".join(bad) + "\n", tmp_path / "bad", runs, ["v(a)"], CORNER.vdd,
                          "case", ["full_case"])


def liberty_text(corner, values):
    grid = characterise.GRIDS[corner.name]
    slews, loads = ", ".join(f"{s:g}" for s in grid.slews), ", ".join(f"{l:g}" for l in grid.loads)
    rows = ", \\\n".join(f'"{values}"' for _ in grid.slews)
    table = f"values ( \\\n{rows} \\\n);"
    return "\n".join([
        "library (safebody_tt_027C) {",
        "  lu_table_template (delay_template) {",
        f'    index_1 ("{slews}");',
        f'    index_2 ("{loads}");',
        "  }",
        "  cell (safebody__inv_1) {",
        "    pin (Y) {",
        "      timing () {",
        '        related_pin : "A";',
        "        cell_rise (delay_template) {", f"          {table}", "        }",
        "        cell_fall (delay_template) {", f"          {table}", "        }",
        "      }",
        "    }",
        "  }",
        "}",
    ]) + "\n"


def test_liberty_delay_at_the_grid_point(tmp_path):
    path = tmp_path / "good.lib"
    path.write_text(liberty_text(CORNER, "1, 2, 3, 4, 5"))
    assert history.liberty_delay(path, "safebody__inv_1", FALL, CORNER) == pytest.approx(2e-9)


def test_liberty_delay_of_a_cell_with_load_points_of_its_own(tmp_path):
    # a load of 12.04 fF before 14 fF moves the grid point to the third column
    text = liberty_text(CORNER, "1, 2, 3, 4, 5").replace("7, 14, 28", "7, 12.04, 14, 28").replace(
        '"1, 2, 3, 4, 5"', '"1, 2, 3, 4, 5, 6"').replace("delay_template", "safebody__inv_1_delay")
    path = tmp_path / "own.lib"
    path.write_text(text)
    assert history.liberty_delay(path, "safebody__inv_1", FALL, CORNER) == pytest.approx(3e-9)


@pytest.mark.parametrize("case", ["missing", "garbled", "other grid", "no group"])
def test_bad_liberty_names_cell_arc_and_corner(tmp_path, case):
    path = tmp_path / "case.lib"
    if case == "garbled":
        path.write_text(liberty_text(CORNER, "1, 2, x3, 4, 5"))
    elif case == "other grid":
        path.write_text(liberty_text(spice.CORNERS["ss_m40C"], "1, 2, 3, 4, 5"))
    elif case == "no group":
        path.write_text(liberty_text(CORNER, "1, 2, 3, 4, 5").replace('"A"', '"B"'))
    with pytest.raises(history.BenchError) as error:
        history.liberty_delay(path, "safebody__inv_1", FALL, CORNER)
    assert all(name in str(error.value) for name in NAMES)


# ------------------------------------------------------------------------------
# Static twin of the extracted netlists
# ------------------------------------------------------------------------------

def extracted(cell):
    path = EXTRACTED / f"{cell}.spice"
    assert path.is_file(), f"{path} is missing; run make extracted"
    return path.read_text()


def test_twin_drops_the_bbg_and_puts_bodies_on_rails():
    text = extracted("safebody__xor2_1")
    cell = history.cell_netlists("safebody__xor2_1", history.subcircuit(text, "safebody__xor2_1"))
    devices = [line.split() for line in cell.twin.splitlines() if line.startswith("X")]
    capacitors = [line.split() for line in cell.twin.splitlines() if line.startswith("C")]
    assert cell.body == "vb"
    assert len(devices) == sum(line.startswith("X") for line in text.splitlines()) - 2
    assert all(d[4] == ("VSS" if "nfet" in d[5] else "VDD") for d in devices)
    assert not any("vb" in line[1:3] for line in devices + capacitors)
    assert {"an", "bn", "yn", "n1", "n2", "n3"} <= set(cell.internal)
    assert cell.twin.splitlines()[1].split()[1:] == ["safebody__xor2_1_twin", "A", "B", "Y", "VDD", "VSS"]


def test_corner_and_header_from_signoff(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n")
    for name, value in (("CORNER", "tt_027C"), ("PROCESS", "tt"), ("VDD", "0.5"), ("TEMP", "27"),
                        ("HEADER", str(header))):
        monkeypatch.setenv(f"SIGNOFF_{name}", value)
    assert history.corner_of(None) == CORNER
    assert f".include {header}" in history.header(CORNER, "title")

    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "none.spice"))
    with pytest.raises(history.BenchError, match="none.spice is missing"):
        history.header(CORNER, "title")
    monkeypatch.setenv("SIGNOFF_CORNER", "nokit")
    with pytest.raises(history.BenchError, match="corner nokit has no Liberty grid"):
        history.corner_of(None)
    monkeypatch.delenv("SIGNOFF_VDD")
    with pytest.raises(history.BenchError, match="SIGNOFF_VDD is not set"):
        history.corner_of(None)


def test_signoff_netlist_serves_its_own_cell_only(monkeypatch, tmp_path):
    monkeypatch.chdir(ROOT)
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* one cell\n.subckt safebody__inv_1 A Y VDD VSS\n* from signoff\n.ends safebody__inv_1\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    assert history.extracted("safebody__inv_1")[1] == "* from signoff"
    assert history.extracted("safebody__xor2_1") == history.subcircuit(extracted("safebody__xor2_1"),
                                                                        "safebody__xor2_1")


# ------------------------------------------------------------------------------
# One arc against a second simulation
# ------------------------------------------------------------------------------

# The second simulation is a plain deck that ngspice measures itself, with a
# step at most 0.05 ns against the bench's stop over 200, and its own twin.
STEP     = "0.05n"
OPTIONS  = ".option method=gear abstol=1e-16 chgtol=1e-16"


def own_twin(text):
    lines = []
    for line in history.subcircuit(text, "safebody__inv_1"):
        words = line.split()
        if words[0].startswith("X") and "vb" in (words[1], words[3]):
            continue
        if words[0].startswith("X"):
            words[4] = "VSS" if "nfet" in words[5] else "VDD"
        elif words[0].startswith("C"):
            words[1:3] = ["VSS" if w == "vb" else w for w in words[1:3]]
            if words[1] == words[2]:
                continue
        elif words[0].lower() == ".subckt":
            words[1] = "own_twin"
        lines.append(" ".join(words))
    return "\n".join(lines) + "\n"


def plain_deck(folder, sources, stop, measures):
    folder.mkdir(parents=True, exist_ok=True)
    glbb = folder / "glbb.spice"
    twin = folder / "twin.spice"
    text = extracted("safebody__inv_1")
    glbb.write_text(text)
    twin.write_text(own_twin(text))
    _, load = history.grid_point(CORNER)
    return spice.header(CORNER, title="inv_1 second simulation") + "\n".join([
        OPTIONS,
        f".include {glbb}",
        f".include {twin}",
        "VDD VDD 0 {vdd}",
        "VSS VSS 0 0",
        f"VA1 A1 0 PWL({sources[0]})",
        f"VA2 A2 0 PWL({sources[1]})",
        "XG A1 Y1 VDD VSS safebody__inv_1",
        "XT A2 Y2 VDD VSS own_twin",
        f"CL1 Y1 0 {load}f",
        f"CL2 Y2 0 {load}f",
        f".tran {STEP} {stop} 0 {STEP}",
        ".control",
        "set num_threads=1",
        "run",
        *measures,
        ".endc",
        ".end",
    ]) + "\n"


def second_simulation(folder):
    """Full level after A falls, the twin's fall, then the GLBB fall from there."""
    slew, _ = history.grid_point(CORNER)
    edge, ramp, vdd = 1e-9, slew / 0.8 * 1e-9, CORNER.vdd
    sources = (f"0 {vdd} {edge} {vdd} {edge + ramp} 0", f"0 0 {edge} 0 {edge + ramp} {vdd}")
    first = plain_deck(folder / "first", sources, "1u", [
        f"meas tran full when v(y1)={0.98 * vdd} rise=last",
        f"meas tran twin trig v(a2) val={vdd / 2} rise=1 targ v(y2) val={vdd / 2} fall=1",
    ])
    figures = spice.run(first, folder / "first", ("full", "twin"))
    start = figures["full"]
    source = f"0 {vdd} {edge} {vdd} {edge + ramp} 0 {start:.15g} 0 {start + ramp:.15g} {vdd}"
    second = plain_deck(folder / "second", (source, "0 0 1 0"), f"{start + 1e-6:.15g}", [
        f"meas tran fall trig v(a1) val={vdd / 2} rise=1 targ v(y1) val={vdd / 2} fall=1",
    ])
    figures.update(spice.run(second, folder / "second", ("fall",)))
    return figures


def test_inv_fall_after_full_levels_against_a_second_simulation(monkeypatch, tmp_path):
    monkeypatch.chdir(ROOT)
    with ThreadPoolExecutor(max_workers=spice.workers(2)) as pool:
        bench = pool.submit(history.measure_cell, "safebody__inv_1", CORNER, tmp_path / "bench",
                            ROOT / "build" / "lib" / "safebody_tt_027C.lib")
        second = pool.submit(second_simulation, tmp_path)
        results, figures = bench.result(), second.result()
    found = next(r for r in results if r.arc == FALL)
    assert found.full + history.EDGE == pytest.approx(figures["full"], rel=0.02)
    assert found.twin == pytest.approx(figures["twin"], rel=0.02)
    assert found.history[0.0] == pytest.approx(figures["fall"], rel=0.02)
    assert found.history[0.0] / found.twin == pytest.approx(figures["fall"] / figures["twin"], rel=0.02)

