# ==============================================================================
# test_fit.py    Subthreshold fit against model, damaged and simulated sweeps
# ==============================================================================

import math
import shutil
from pathlib import Path

import pytest

from safebody import fit, model, spice
from safebody.fit import FitError

ROOT     = Path(__file__).resolve().parents[1]
CASE     = ROOT / "tests" / "cases" / "fit" / "nfet_tt"
CORNER   = fit.CORNERS["tt_027C"]
NFET     = fit.SIZES[0]
PFET     = fit.SIZES[1]
JUNCTION = model.Junction(0.00275, 6e-10, 0.0, 1.2928, 2.0, 30.0)

# The case folder holds one tt_027C sweep of the lvt nfet, whose fit
# build/model/fit.csv recorded as below.
CASE_FIT = {"n": 1.63936, "vth0": 0.60626, "eta_d": 0.06771, "eta_b": 0.26050, "rms_ln": 0.2854, "points": 1221}


def allowed_workers(jobs, workers=spice.workers):
    """Two ngspice runs at a time at most, whatever the machine has."""
    return min(2, workers(jobs))


def made_up(size, n, vth0, eta_d, eta_b):
    return model.Device(size.model, size.width, size.length, CORNER.temp, n, vth0, eta_d, eta_b, 0.0, 0,
                        JUNCTION, size.width)


def model_points(device):
    """Currents of DEVICE over the fit's own grid, in the device's own sense."""
    vdd = CORNER.vdd
    return [fit.Point(vgs, drain * vdd, body * vdd, model.drain_current(device, vgs, drain * vdd, body * vdd))
            for drain in fit.DRAIN_SHARES for body in fit.BODY_SHARES for vgs in fit.gate_values(vdd)]


# ------------------------------------------------------------------------------
# Recovery of known parameters
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("size, n, vth0, eta_d, eta_b", [
    (NFET, 1.60, 0.60, 0.070, 0.26),
    (PFET, 2.20, 0.70, 0.120, 0.40),
], ids=["nfet", "pfet"])
def test_fit_recovers_parameters_of_model_currents_to_1_percent(size, n, vth0, eta_d, eta_b):
    device = made_up(size, n, vth0, eta_d, eta_b)
    found = fit.fit(model_points(device), size, CORNER, JUNCTION, size.width)
    for name in ("n", "vth0", "eta_d", "eta_b"):
        assert getattr(found, name) == pytest.approx(getattr(device, name), rel=0.01), name
    assert found.points >= fit.LEAST_POINTS


# ------------------------------------------------------------------------------
# Too few points
# ------------------------------------------------------------------------------

def test_fewer_weak_points_than_the_least_fails_and_the_least_fits():
    points = model_points(made_up(NFET, 1.60, 0.60, 0.070, 0.26))
    weak = fit.weak(points, NFET)
    kept = set(weak)
    strong = [p for p in points if p not in kept]
    assert strong, "the grid reaches no strong inversion, so the weak filter goes unchecked"

    # weak points spread over the grid
    spread = weak[::len(weak) // fit.LEAST_POINTS]
    with pytest.raises(FitError, match=f"{NFET.model} at {CORNER.name}: {fit.LEAST_POINTS - 1} points in weak "
                                       f"inversion, fewer than the {fit.LEAST_POINTS}"):
        fit.fit(strong + spread[:fit.LEAST_POINTS - 1], NFET, CORNER, JUNCTION, NFET.width)
    assert fit.fit(strong + spread[:fit.LEAST_POINTS], NFET, CORNER, JUNCTION, NFET.width).points == fit.LEAST_POINTS


def test_points_at_one_body_bias_fail():
    points = [p for p in model_points(made_up(NFET, 1.60, 0.60, 0.070, 0.26)) if p.vbs == 0.0]
    assert len(fit.weak(points, NFET)) >= fit.LEAST_POINTS
    with pytest.raises(FitError, match=f"{NFET.model} at {CORNER.name}: the weak-inversion points hold one "
                                       "value of VBS"):
        fit.fit(points, NFET, CORNER, JUNCTION, NFET.width)


# ------------------------------------------------------------------------------
# Committed sweep and its damaged copies
# ------------------------------------------------------------------------------

@pytest.fixture
def sweep(tmp_path):
    folder = tmp_path / "nfet_tt"
    shutil.copytree(CASE, folder)
    return folder


def test_committed_sweep_reads_and_fits_as_recorded(sweep):
    points = fit.read_sweep(sweep, NFET, CORNER)
    assert len(points) == len(fit.DRAIN_SHARES) * len(fit.BODY_SHARES) * (fit.GATE_STEPS + 1)
    junction = fit.read_junction((sweep / "showmod.txt").read_text(), NFET, CORNER)
    assert junction == JUNCTION
    found = fit.fit(points, NFET, CORNER, junction, 0.368)
    assert found.points == CASE_FIT["points"]
    for name in ("n", "vth0", "eta_d", "eta_b", "rms_ln"):
        assert getattr(found, name) == pytest.approx(CASE_FIT[name], abs=1e-4), name


def replace_line(path, number, change):
    """Apply CHANGE to the words of line NUMBER (1 is the header) of a sweep file."""
    lines = path.read_text().splitlines(keepends=True)
    words = lines[number - 1].split()
    lines[number - 1] = " " + "  ".join(change(words)) + " \n"
    path.write_text("".join(lines))


def missing(folder):
    (folder / "sweep_04_02.txt").unlink()


def not_a_number(folder):
    replace_line(folder / "sweep_02_06.txt", 9, lambda words: words[:4] + ["1.2e-1x"])


def wrong_bias(folder):
    # sweep 3's drain sits at 0.1 V, and this row claims 0.2 V
    replace_line(folder / "sweep_03_05.txt", 7, lambda words: words[:2] + ["2.000000000000e-01"] + words[3:])


def too_few_rows(folder):
    path = folder / "sweep_07_00.txt"
    path.write_text("".join(path.read_text().splitlines(keepends=True)[:-1]))


def negative_current(folder):
    replace_line(folder / "sweep_00_00.txt", 2, lambda words: words[:4] + ["-" + words[4]])


def bias_not_a_number(folder):
    replace_line(folder / "sweep_02_06.txt", 9, lambda words: words[:2] + ["nan"] + words[3:])


@pytest.mark.parametrize("damage, message", [
    (missing,          "sweep .*sweep_04_02.txt is missing"),
    (not_a_number,     "sweep_02_06.txt line 9 is not numbers"),
    (wrong_bias,       r"sweep_03_05.txt line 7 is at \(0.125, 0.2, 0.3\), not \(0.125, 0.1, 0.3\)"),
    (too_few_rows,     "sweep_07_00.txt has 20 rows, not 21"),
    (negative_current, r"the channel current is not positive at every point \(1 of 1344\)"),
    (bias_not_a_number, "sweep_02_06.txt line 9 holds a value that is not finite"),
], ids=["missing", "not a number", "wrong bias", "too few rows", "negative current", "bias of nan"])
def test_damaged_sweep_fails_naming_device_and_corner(sweep, damage, message):
    damage(sweep)
    with pytest.raises(FitError, match=message) as error:
        fit.read_sweep(sweep, NFET, CORNER)
    assert NFET.model in str(error.value) and CORNER.name in str(error.value)


def test_showmod_block_without_permod_fails_naming_device_and_corner(sweep):
    text = "".join(line for line in (sweep / "showmod.txt").read_text().splitlines(keepends=True)
                   if "permod" not in line)
    with pytest.raises(FitError, match=f"{NFET.model} at {CORNER.name}: showmod printed no permod"):
        fit.read_junction(text, NFET, CORNER)


# ------------------------------------------------------------------------------
# Fit against a fresh simulation
# ------------------------------------------------------------------------------

# The checked point is a swept point of every device's grid, in weak
# inversion, each bias taken from the source and negated for a pfet.
CHECK_VGS  = 0.2
CHECK_VDS  = 0.5
CHECK_VBS  = 0.0


# runs ngspice
@pytest.fixture(scope="module")
def fitted(tmp_path_factory):
    """The tt_027C table, fitted and written in this test's own folder."""
    folder = tmp_path_factory.mktemp("fit")
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(spice, "workers", allowed_workers)
        devices = fit.fit_all([CORNER], folder / "runs")
    path = fit.write_table(devices, folder / "fit.csv")
    return model.read_table(path)[CORNER.name].check(CORNER.process, CORNER.temp)


def check_deck():
    """Each device of the fit at the checked point, with its own sources."""
    lines = [spice.header(CORNER, title="fit check at one swept point")]
    for number, size in enumerate(fit.SIZES, 1):
        sign = 1 if size.polarity == "n" else -1
        lines += [f"X{number} d{number} g{number} 0 b{number} {size.model} w={size.width:g} l={size.length:g}",
                  f"VD{number} d{number} 0 {sign * CHECK_VDS:g}",
                  f"VG{number} g{number} 0 {sign * CHECK_VGS:g}",
                  f"VB{number} b{number} 0 {sign * CHECK_VBS:g}"]
    lines += [".control", "set num_threads=1", "op"]
    lines += [f'echo "id_{number} = $&@m.x{number}.m{size.model}[id]"' for number, size in enumerate(fit.SIZES, 1)]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# runs ngspice
@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    figures = spice.run(check_deck(), tmp_path_factory.mktemp("check"),
                        [f"id_{number}" for number in range(1, len(fit.SIZES) + 1)])
    return {size.model: figures[f"id_{number}"] for number, size in enumerate(fit.SIZES, 1)}


# runs ngspice
@pytest.mark.parametrize("size", fit.SIZES, ids=[size.model.removeprefix("sky130_fd_pr__") for size in fit.SIZES])
def test_fit_meets_ngspice_at_a_swept_point_within_its_rms_error(size, fitted, simulated):
    device = fitted.of(size.model, size.width, size.length)
    current = model.drain_current(device, CHECK_VGS, CHECK_VDS, CHECK_VBS)

    # ngspice gives a pfet's [id] in the device's own sense, as the sweeps do
    assert simulated[size.model] > 0, f"ngspice gives {size.model} a current of {simulated[size.model]:g} A"
    error = abs(math.log(current / simulated[size.model]))
    assert error <= device.rms_ln, (f"{size.model}: model {current:.4g} A, ngspice {simulated[size.model]:.4g} A, "
                                    f"|ln ratio| {error:.4f} over the fit's RMS {device.rms_ln:.4f}")
