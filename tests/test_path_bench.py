# ==============================================================================
# test_path_bench.py    Critical path bench against made-up and simulated paths
# ==============================================================================

import importlib.util
import json
from pathlib import Path

import pytest

from safebody import functions, spice
from safebody.characterise import Arc

ROOT   = Path(__file__).resolve().parents[1]
CASES  = ROOT / "tests" / "cases" / "path"


def load(name):
    spec = importlib.util.spec_from_file_location(f"{name}_bench", ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = load("path")


# ------------------------------------------------------------------------------
# Side inputs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("family, pin, edge, output_edge, side", [
    ("inv",   "A", "rise", "fall", ()),
    ("xor2",  "A", "rise", "rise", (("B", 0),)),
    ("xor2",  "B", "fall", "rise", (("A", 1),)),
    ("xnor2", "B", "fall", "rise", (("A", 0),)),
    ("xnor2", "A", "rise", "rise", (("B", 1),)),
    ("gt1",   "A", "rise", "rise", (("B", 0),)),
    ("gt1",   "B", "rise", "fall", (("A", 1),)),
])
def test_side_inputs_move_the_output_as_reported(family, pin, edge, output_edge, side):
    arc = bench.stage_arc(functions.function_of(family), pin, edge, "Y", output_edge, "case")
    assert arc == Arc(pin, edge, side, "Y", output_edge)


@pytest.mark.parametrize("family, pin, edge, output_edge", [
    ("inv", "A", "rise", "rise"),
    ("gt1", "A", "rise", "fall"),
    ("gt1", "B", "fall", "fall"),
])
def test_an_edge_pair_that_no_side_value_gives_fails(family, pin, edge, output_edge):
    with pytest.raises(bench.BenchError, match="case: no side input value"):
        bench.stage_arc(functions.function_of(family), pin, edge, "Y", output_edge, "case")


def test_two_side_values_that_both_give_the_edge_fail():
    # Y follows A whatever B is, so B is not fixed.
    follower = functions.Function(("A", "B"), ("Y",), {"Y": "A"},
                                  {"00": "0", "01": "0", "10": "1", "11": "1"})
    with pytest.raises(bench.BenchError, match="!B and B, so the side inputs are not fixed"):
        bench.stage_arc(follower, "A", "rise", "Y", "rise", "case")


# ------------------------------------------------------------------------------
# OpenSTA's paths
# ------------------------------------------------------------------------------

def example(mode="plain"):
    return json.loads((CASES / f"ss_m40C.{mode}.json").read_text())


def written(tmp_path, record, name="ss_m40C.plain.json"):
    path = tmp_path / name
    path.write_text(json.dumps(record))
    return path


def test_examples_read_with_their_side_inputs():
    for corner in ("ss_m40C", "tt_027C"):
        plain, derated = bench.read_paths(CASES, corner)
        assert (plain.endpoint, len(plain.stages)) == ("gt", 10)
        assert (derated.endpoint, len(derated.stages)) == ("eq", 8)
        assert plain.stages[0].arc == Arc("B", "fall", (("A", 0),), "Y", "rise")
        assert plain.stages[-1].arc == Arc("A", "fall", (), "Y", "rise")
        assert set(bench.chains_of(plain, derated)) == {"plain", "derated"}
        assert set(bench.chains_of(plain, plain)) == {"plain"}


def test_inconsistent_chain_fails(tmp_path):
    record = example()
    stage = record["stages"][2]                       # gt1 B rise to Y fall, when A
    stage["input_edge"], stage["output_edge"] = "fall", "rise"
    path = written(tmp_path, record)
    with pytest.raises(bench.BenchError, match="stage 3 l1_g0_or: input_edge fall does not follow "
                                                "stage 2's output_edge rise") as error:
        bench.read_path(path, "ss_m40C", False)
    assert str(path) in str(error.value)

    record = example()
    record["start_edge"] = "rise"
    with pytest.raises(bench.BenchError, match="does not follow start_edge rise"):
        bench.read_path(written(tmp_path, record), "ss_m40C", False)


def test_single_precision_sum_of_a_long_path_is_read():
    # OpenSTA's arrival 320245.656 ns lies 0.016 ns before 248938.547 plus
    # 71307.125 ns, within a float's steps at that size
    path = bench.read_path(CASES / "single" / "ss_m40C.derated.json", "ss_m40C", True)
    assert path.stages[6].arrival_ns == 320245.656


@pytest.mark.parametrize("short, refused", [(0.999, False), (1.001, True)])
def test_arrival_just_inside_or_past_the_rounding(tmp_path, short, refused):
    record = example()
    before, stage = record["stages"][3], record["stages"][4]
    exact = before["arrival_ns"] + stage["delay_ns"]
    stage["arrival_ns"] = exact - short * bench.rounding(exact)
    path = written(tmp_path, record)
    if refused:
        with pytest.raises(bench.BenchError, match="stage 5 .* is before the previous arrival"):
            bench.read_path(path, "ss_m40C", False)
    else:
        bench.read_path(path, "ss_m40C", False)


def test_reported_edges_against_the_function_fail(tmp_path):
    record = example()
    record["stages"][1]["output_edge"] = "fall"       # gt1 A rise cannot give Y fall
    with pytest.raises(bench.BenchError, match="stage 2 l1_g0_and_greater .* no side input value"):
        bench.read_path(written(tmp_path, record), "ss_m40C", False)


def garbled(record, case):
    if case == "missing key":
        del record["arrival_ns"]
    elif case == "missing stage key":
        del record["stages"][4]["load_ff"]
    elif case == "wrong corner":
        record["corner"] = "tt_027C"
    elif case == "wrong mode":
        record["derated"] = True
    elif case == "not a number":
        record["stages"][0]["delay_ns"] = "28841.719"
    elif case == "unknown cell":
        record["stages"][0]["cell"] = "nokit__xnor2_1"
    elif case == "no stages":
        record["stages"] = []
    elif case == "load below the next pin":
        record["stages"][3]["load_ff"] = 1.0
    elif case == "port load":
        record["output_load_ff"] = 7.0
    return record


@pytest.mark.parametrize("case, message", [
    ("missing key",             "has no arrival_ns"),
    ("missing stage key",       "stage 5 has no load_ff"),
    ("wrong corner",            "corner is 'tt_027C', not ss_m40C"),
    ("wrong mode",              "derated is True, not False"),
    ("not a number",            "delay_ns is '28841.719', not a number"),
    ("unknown cell",            "cell 'nokit__xnor2_1' has no logic function"),
    ("no stages",               "stages is not a list of one stage or more"),
    ("load below the next pin", "load_ff 1.0 is below next_pin_ff"),
    ("port load",               "next_pin_ff 14.0 is not output_load_ff 7.0"),
])
def test_garbled_path_fails_naming_the_file(tmp_path, case, message):
    path = written(tmp_path, garbled(example(), case))
    with pytest.raises(bench.BenchError, match=message) as error:
        bench.read_path(path, "ss_m40C", False)
    assert str(path) in str(error.value)


def test_missing_or_unreadable_path_fails_naming_the_file(tmp_path):
    with pytest.raises(bench.BenchError, match="ss_m40C.plain.json is missing"):
        bench.read_paths(tmp_path, "ss_m40C")
    path = tmp_path / "ss_m40C.plain.json"
    path.write_text((CASES / "ss_m40C.plain.json").read_text()[:400])
    with pytest.raises(bench.BenchError, match="ss_m40C.plain.json is not JSON"):
        bench.read_paths(tmp_path, "ss_m40C")


# ------------------------------------------------------------------------------
# Chain
# ------------------------------------------------------------------------------

def test_chain_puts_side_inputs_on_rails_and_the_rest_of_each_load():
    plain, _ = bench.read_paths(CASES, "ss_m40C")
    cells = {name: bench.history.Cell(name, ports, "vb", (), "", "") for name, ports in (
        ("safebody__xnor2_1", ("A", "B", "Y", "VDD", "VSS")),
        ("safebody__gt1_1",   ("A", "B", "Y", "VDD", "VSS")),
        ("safebody__inv_1",   ("A", "Y", "VDD", "VSS")))}
    lines = bench.chain_lines("plain", plain, cells)
    assert lines[0] == "VIN_plain_0 plain_0 0 DC 0 PWL(0 0 1 0)"
    assert "Xplain_1 VSS plain_0 plain_1 VDD VSS safebody__xnor2_1" in lines      # A low
    assert "Xplain_2 plain_1 VSS plain_2 VDD VSS safebody__gt1_1" in lines        # B low
    assert "Xplain_3 VDD plain_2 plain_3 VDD VSS safebody__gt1_1" in lines        # A high
    assert "Xplain_10 plain_9 plain_10 VDD VSS safebody__inv_1" in lines
    assert "Cplain_1 plain_1 0 7.80692e-15" in lines                              # 8.769 - 0.962085 fF
    assert "Cplain_10 plain_10 0 2.6273e-14" in lines                             # the whole load, port's too


# ------------------------------------------------------------------------------
# Worst interval and bounds
# ------------------------------------------------------------------------------

def test_greatest_back_to_back_delay_in_either_order():
    found = {0.0: 5e-6, 1e-6: 7e-6, 1e-5: 6e-6, 1e-2: 4e-6}
    for order in (found, dict(reversed(list(found.items())))):
        assert bench.worst_interval(order) == 1e-6
    tied = {1e-3: 7e-6, 1e-6: 7e-6, 0.0: 3e-6}
    assert bench.worst_interval(tied) == 1e-6
    with pytest.raises(bench.BenchError, match="no back-to-back delay"):
        bench.worst_interval({})


def test_settled_bound_just_inside_and_just_past_ten_percent():
    arrival = 168000.0
    assert bench.within_settled(arrival * 1.0999, arrival)
    assert bench.within_settled(arrival * 0.9001, arrival)
    assert not bench.within_settled(arrival * 1.1001, arrival)
    assert not bench.within_settled(arrival * 0.8999, arrival)


def test_derated_bound_just_inside_and_just_past():
    arrival = 286590.0
    assert bench.within_derated(arrival * 0.9999, arrival)
    assert bench.within_derated(arrival, arrival)
    assert not bench.within_derated(arrival * 1.0001, arrival)


# ------------------------------------------------------------------------------
# inv_1 alone against the Liberty
# ------------------------------------------------------------------------------

# A made-up path of inv_1 alone at the grid point of the history bench, one
# for each edge, both simulated in the bench's two decks.
CORNER   = spice.CORNERS["tt_027C"]
LIBERTY  = ROOT / "build" / "lib" / "safebody_tt_027C.lib"


def test_inv_alone_against_the_liberty_delay(monkeypatch, tmp_path):
    monkeypatch.chdir(ROOT)
    assert LIBERTY.is_file(), f"{LIBERTY} is missing; run make liberty"
    chains = {edge: bench.read_path(CASES / f"inv_1_{edge}.json", CORNER.name, False) for edge in ("fall", "rise")}
    slew, load = bench.history.grid_point(CORNER)
    for path in chains.values():
        assert (path.slew_ns, path.stages[0].load_ff) == (slew, load)

    measurement = bench.measure(chains, CORNER, tmp_path)
    for edge, path in chains.items():
        liberty = bench.history.liberty_delay(LIBERTY, "safebody__inv_1", path.stages[0].arc, CORNER)
        result = measurement.results[edge]
        assert result.settled_total == pytest.approx(liberty, rel=0.02)

        # Once VB has settled the back-to-back run makes the settled edge again.
        assert result.total(bench.INTERVALS[-1]) == pytest.approx(result.settled_total, rel=0.02)
    assert set(measurement.minutes) == {"settled", "back_to_back"}
