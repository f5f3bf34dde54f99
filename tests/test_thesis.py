# ==============================================================================
# test_thesis.py    Thesis bench figures against made-up, hand and simulated cases
# ==============================================================================

import csv
import importlib.util
import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from safebody import characterise, model, spice
from safebody.characterise import Arc

ROOT       = Path(__file__).resolve().parents[1]
EXTRACTED  = ROOT / "build" / "extracted"
FIT        = ROOT / "build" / "model" / "fit.csv"
CORNER     = spice.Corner("tt_027C", "tt", 0.4, 27)
INV        = "safebody__inv_1"


def load(name):
    spec = importlib.util.spec_from_file_location(f"{name}_bench", ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


thesis = load("thesis")

FALL       = Arc("A", "rise", (), "Y", "fall")
RISE       = Arc("A", "fall", (), "Y", "rise")
XOR_FALL   = Arc("A", "rise", (("B", 1),), "Y", "fall")
XOR_RISE   = Arc("A", "rise", (("B", 0),), "Y", "rise")
PREDICTED  = thesis.Prediction(0.36, 0.01, 0.1, 0.07)


def arc(cell, which, glbb, twin):
    """An arc's settled delays in ns."""
    return thesis.ArcDelay(cell, which, glbb * 1e-9, twin * 1e-9)


def extracted(cell):
    path = EXTRACTED / f"{cell}.spice"
    assert path.is_file(), f"{path} is missing; run make extracted"
    return path.read_text()


def no_signoff(monkeypatch):
    for name in ("CORNER", "PROCESS", "VDD", "TEMP", "HEADER", "NETLIST", "DIR"):
        monkeypatch.delenv(f"SIGNOFF_{name}", raising=False)


# ------------------------------------------------------------------------------
# Greatest ratio
# ------------------------------------------------------------------------------

def test_delay_ratio_takes_the_greatest_arc_over_cells_in_either_order():
    delays = [arc(INV, FALL, 30, 100),                     # 0.3
              arc(INV, RISE, 4, 20),                       # 0.2
              arc("safebody__xor2_1", XOR_FALL, 80, 100),  # 0.8
              arc("safebody__xor2_1", XOR_RISE, 50, 100),  # 0.5
              arc("safebody__gt1_1", FALL, 70, 100)]       # 0.7
    for order in (delays, delays[::-1]):
        assert thesis.greatest(order) is delays[2]
        found = thesis.figures(order, PREDICTED)
        assert found["delay_ratio"] == pytest.approx(0.8)
        assert found["inv_fall_ratio"] == pytest.approx(0.3)
        assert found["inv_rise_ratio"] == pytest.approx(0.2)


def test_delay_ratio_just_past_the_limit_is_reported_as_it_is():
    delays = [arc(INV, FALL, 100.1, 100), arc(INV, RISE, 5, 100)]
    found = thesis.figures(delays, PREDICTED)
    assert found["delay_ratio"] == pytest.approx(1.001)
    assert "delay_ratio = 1.001" in thesis.figure_lines(found)


# ------------------------------------------------------------------------------
# Missing inputs
# ------------------------------------------------------------------------------

def test_missing_fit_table_fails_naming_make_fit(monkeypatch, tmp_path, capsys):
    monkeypatch.chdir(ROOT)
    no_signoff(monkeypatch)
    monkeypatch.setattr(thesis, "FIT", tmp_path / "fit.csv")
    monkeypatch.setattr(thesis, "OUTPUT", tmp_path / "out")
    assert thesis.main(["--corner", "tt_027C", "--vdd", "0.4"]) == 1
    error = capsys.readouterr().err
    assert "fit.csv is missing" in error and "make fit" in error


def test_missing_netlist_fails_naming_the_cell(monkeypatch, tmp_path, capsys):
    monkeypatch.chdir(ROOT)
    no_signoff(monkeypatch)
    (tmp_path / f"{INV}.spice").write_text(extracted(INV))
    monkeypatch.setattr(thesis.history, "EXTRACTED", tmp_path)
    monkeypatch.setattr(thesis, "OUTPUT", tmp_path / "out")
    assert thesis.main(["--corner", "tt_027C", "--vdd", "0.4"]) == 1
    error = capsys.readouterr().err
    assert "safebody__xor2_1" in error and "make extracted" in error


# ------------------------------------------------------------------------------
# Model's ratio against hand calculations
# ------------------------------------------------------------------------------

THERMAL = 8.617087e-5 * (27 + 273.15)      # V, kT/q at 27 C


def fitted(device, width, length):
    """A fitted row of the table, read here apart from the model's reader."""
    assert FIT.is_file(), f"{FIT} is missing; run make fit"
    lines = [line for line in FIT.read_text().splitlines() if not line.startswith("#")]
    for row in csv.DictReader(lines):
        if (row["corner"], row["device"]) == ("tt_027C", device) and \
                (float(row["width_um"]), float(row["length_um"])) == (width, length):
            return float(row["n"]), float(row["eta_b"])
    raise AssertionError(f"{FIT} has no tt_027C row of {device} {width}/{length}")


def test_model_ratio_at_gain_zero_against_the_closed_form():
    """With the body held through the edge only the body term changes the current."""
    found = thesis.predict(CORNER, extracted(INV), FIT)
    assert 0.8 * CORNER.vdd < found.high < CORNER.vdd
    assert 0.0 <= found.low < 0.1 * CORNER.vdd
    n, eta_b = fitted(model.NFET_LVT, 0.42, 0.15)
    n_p, eta_b_p = fitted(model.PFET, 0.84, 0.15)
    assert found.fall == pytest.approx(math.exp(-eta_b * found.high / (n * THERMAL)), rel=1e-9)
    assert found.rise == pytest.approx(math.exp(-eta_b_p * (CORNER.vdd - found.low) / (n_p * THERMAL)), rel=1e-9)


def device(name, n, vth0, eta_d, eta_b):
    junction = model.Junction(0.0, 0.0, 0.0, 1.0, 0.0, 27.0)
    return model.Device(name, 0.42, 0.15, 27.0, n, vth0, eta_d, eta_b, 0.0, 1, junction, 0.4)


def resistance(current, vdd, start, stop, voltage, points=20001):
    """Equation 2.13 by a trapezoid sum over the output voltage from START to STOP:
    2 / VDD times the integral of VOLTAGE(out) / CURRENT(out), VOLTAGE being the
    switching device's drain-to-source magnitude."""
    step = (stop - start) / (points - 1)
    values = [voltage(start + i * step) / current(start + i * step) for i in range(points)]
    return 2 / vdd * step * (sum(values) - (values[0] + values[-1]) / 2)


def test_model_ratio_with_gain_against_an_integral_of_equation_2_13():
    vdd, high, low, gain, capacitance = 0.4, 0.36, 0.01, 0.3, 1.1
    nfet = device(model.NFET_LVT, 1.6, 0.6, 0.07, 0.26)
    pfet = device(model.PFET, 2.3, 0.7, 0.13, 0.4)

    def nfet_current(out, body):
        # VGS = VDD, VDS = VOUT, VBS = VB; the beta and 1 - exp(-VDS/VT) factors drop out
        return math.exp((vdd - (nfet.vth0 - nfet.eta_d * out - nfet.eta_b * body)) / (nfet.n * THERMAL))

    def pfet_current(out, body):
        # VSG = VDD, VSD = VDD - VOUT, VSB = VDD - VB
        return math.exp((vdd - (pfet.vth0 - pfet.eta_d * (vdd - out) - pfet.eta_b * (vdd - body)))
                        / (pfet.n * THERMAL))

    # H to L: VOUT from VDD to VDD/2, VB = VH - A (VDD - VOUT) against VB = VSS
    glbb = resistance(lambda v: nfet_current(v, high - gain * (vdd - v)), vdd, vdd / 2, vdd, lambda v: v)
    twin = resistance(lambda v: nfet_current(v, 0.0), vdd, vdd / 2, vdd, lambda v: v)
    fall = capacitance * glbb / twin

    # L to H: VOUT from VSS to VDD/2, VB = VL + A VOUT against VB = VDD
    glbb = resistance(lambda v: pfet_current(v, low + gain * v), vdd, 0.0, vdd / 2, lambda v: vdd - v)
    twin = resistance(lambda v: pfet_current(v, vdd), vdd, 0.0, vdd / 2, lambda v: vdd - v)
    rise = capacitance * glbb / twin

    found = model.delay_ratio(nfet, pfet, vdd, high, low, capacitance, gain)
    assert found == pytest.approx((fall, rise), rel=1e-6)
    # the gain slows both edges against a held body
    held = model.delay_ratio(nfet, pfet, vdd, high, low, capacitance, 0.0)
    assert found[0] > held[0] and found[1] > held[1]


# ------------------------------------------------------------------------------
# inv_1 against a second simulation
# ------------------------------------------------------------------------------

# A plain deck that ngspice measures itself: GLBB and its own twin, both
# edges, from the operating point, a step at most 0.05 ns.
STEP     = "0.05n"
STOP     = "2u"
OPTIONS  = ".option method=gear abstol=1e-16 chgtol=1e-16"


def own_twin(text):
    """The static twin: BBG gone, bodies on the rails, VB's wiring to VSS."""
    lines = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].startswith("X"):
            if "vb" in (words[1], words[3]):
                continue
            words[4] = "VSS" if "nfet" in words[5] else "VDD"
        elif words[0].startswith("C"):
            words[1:3] = ["VSS" if w == "vb" else w for w in words[1:3]]
            if words[1] == words[2]:
                continue
        elif words[0].lower() in (".subckt", ".ends"):
            words[1] = "own_twin"
        lines.append(" ".join(words))
    return "\n".join(lines) + "\n"


def second_simulation(folder):
    folder.mkdir(parents=True, exist_ok=True)
    text = extracted(INV)
    (folder / "glbb.spice").write_text(text)
    (folder / "twin.spice").write_text(own_twin(text))
    vdd, half = CORNER.vdd, CORNER.vdd / 2
    slew, load = 8.0, 14.0                          # the tt_027C grid's specify point
    edge, ramp = 1e-9, slew / 0.8 * 1e-9            # 10% to 90% in 8 ns
    deck = spice.header(CORNER, title="inv_1 second simulation at 0.4 V") + "\n".join([
        OPTIONS,
        f".include {folder / 'glbb.spice'}",
        f".include {folder / 'twin.spice'}",
        "VDD VDD 0 {vdd}",
        "VSS VSS 0 0",
        f"VUP UP 0 PWL(0 0 {edge} 0 {edge + ramp} {vdd})",
        f"VDN DN 0 PWL(0 {vdd} {edge} {vdd} {edge + ramp} 0)",
        f"XGF UP YGF VDD VSS {INV}",
        f"XGR DN YGR VDD VSS {INV}",
        "XTF UP YTF VDD VSS own_twin",
        "XTR DN YTR VDD VSS own_twin",
        *[f"C{y} {y} 0 {load}f" for y in ("YGF", "YGR", "YTF", "YTR")],
        f".tran {STEP} {STOP} 0 {STEP}",
        ".control",
        "set num_threads=1",
        "run",
        f"meas tran glbb_fall trig v(up) val={half} rise=1 targ v(ygf) val={half} fall=1",
        f"meas tran glbb_rise trig v(dn) val={half} fall=1 targ v(ygr) val={half} rise=1",
        f"meas tran twin_fall trig v(up) val={half} rise=1 targ v(ytf) val={half} fall=1",
        f"meas tran twin_rise trig v(dn) val={half} fall=1 targ v(ytr) val={half} rise=1",
        ".endc",
        ".end",
    ]) + "\n"
    return spice.run(deck, folder, ("glbb_fall", "glbb_rise", "twin_fall", "twin_rise"))


def test_inv_ratio_at_0v4_against_a_second_simulation(monkeypatch, tmp_path):
    monkeypatch.chdir(ROOT)
    no_signoff(monkeypatch)
    assert characterise.ramp_seconds(8.0) == pytest.approx(10e-9)
    assert thesis.history.grid_point(CORNER) == (8.0, 14.0)
    cell = thesis.netlists([INV])[INV]
    with ThreadPoolExecutor(max_workers=spice.workers(2)) as pool:
        bench = pool.submit(thesis.measure_cell, cell, CORNER, tmp_path / "bench")
        second = pool.submit(second_simulation, tmp_path / "second")
        delays, figures = bench.result(), second.result()
    for edge in ("fall", "rise"):
        found = next(d for d in delays if d.arc.output_edge == edge)
        assert found.glbb == pytest.approx(figures[f"glbb_{edge}"], rel=0.02), edge
        assert found.twin == pytest.approx(figures[f"twin_{edge}"], rel=0.02), edge
        assert found.ratio == pytest.approx(figures[f"glbb_{edge}"] / figures[f"twin_{edge}"], rel=0.02), edge
