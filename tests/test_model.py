# ==============================================================================
# test_model.py    Device model, BBG levels, node model and delay ratio
# ==============================================================================

import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import pytest

from safebody import fit, model, spice
from safebody.model import Device, Junction, ModelError

ROOT       = Path(__file__).resolve().parents[1]
EXTRACTED  = ROOT / "build" / "extracted" / "safebody__inv_1.spice"
CELL       = "safebody__inv_1"
TT         = fit.CORNERS["tt_027C"]
HOT        = fit.CORNERS["tt_125C"]
VDD        = 0.5

# Junctions of the kit's cards, as showmod prints them
N_JUNCTION    = Junction(0.00275,    6e-10,   0.0, 1.2928, 2.0, 30.0)
P_JUNCTION    = Junction(2.1483e-05, 8.04e-10, 0.0, 1.3632, 5.2, 30.0)
HVT_JUNCTION  = Junction(2.17e-05,   8.2e-10, 0.0, 1.2556, 2.0, 30.0)
NO_JUNCTION   = Junction(0.0,        0.0,     0.0, 1.0,    0.0, 27.0)

# inv_1's devices in the form that Magic extracts them
INV_NETLIST = """\
* safebody__inv_1, extracted by Magic
.subckt safebody__inv_1 A Y VDD VSS
X0 vb A VDD vb sky130_fd_pr__pfet_01v8_hvt ad=0.2226 pd=1.9 as=0.2226 ps=1.9 w=0.42 l=0.15
X1 vb A VSS VSS sky130_fd_pr__nfet_01v8 ad=0.2373 pd=1.97 as=0.2373 ps=1.97 w=0.42 l=1
X2 Y A VDD vb sky130_fd_pr__pfet_01v8 ad=0.4452 pd=2.74 as=0.4452 ps=2.74 w=0.84 l=0.15
X3 Y A VSS vb sky130_fd_pr__nfet_01v8_lvt ad=0.2226 pd=1.9 as=0.2226 ps=1.9 w=0.42 l=0.15
.ends safebody__inv_1
"""


def allowed_workers(jobs, workers=spice.workers):
    """Two ngspice runs at a time at most, whatever the machine has."""
    return min(2, workers(jobs))


def made_up(name, width, length, n, vth0, eta_d, eta_b, temp_c=26.85, junction=NO_JUNCTION, weff=None):
    return Device(name, width, length, temp_c, n, vth0, eta_d, eta_b, 0.0, 0, junction,
                  width if weff is None else weff)


def made_up_parameters(temp_c=27.0):
    """A plausible tt_027C fit of the four drive-1 devices."""
    return model.Parameters("tt_027C", "tt", temp_c, [
        made_up(model.NFET_LVT, 0.42, 0.15, 1.64, 0.606, 0.068, 0.260, temp_c, N_JUNCTION,   0.368),
        made_up(model.PFET,     0.84, 0.15, 2.35, 0.690, 0.127, 0.405, temp_c, P_JUNCTION,   0.825),
        made_up(model.PFET_HVT, 0.42, 0.15, 1.45, 0.719, 0.031, 0.313, temp_c, HVT_JUNCTION, 0.401),
        made_up(model.NFET,     0.42, 1.00, 1.58, 0.536, 0.012, 0.340, temp_c, N_JUNCTION,   0.376),
    ])


def built(path):
    """A file under build/, or a failure that says how to build it."""
    if not path.is_file():
        pytest.fail(f"{path} is missing; `make extracted` builds it")
    return path


def fitted_table(corners, folder, sizes=fit.SIZES):
    """A fitted table written and read back, in FOLDER."""
    devices = fit.fit_all(corners, folder / "runs", sizes=sizes)
    return model.read_table(fit.write_table(devices, folder / "fit.csv"))


# ------------------------------------------------------------------------------
# Closed form of the push-pull BBG
# ------------------------------------------------------------------------------

# At 300 K, so VT = 8.617087e-5 * 300 = 0.025851261 V.
HIGH_UP    = made_up(model.PFET_HVT, 0.84, 0.15, 1.50, 0.70, 0.05, 0.30)
HIGH_DOWN  = made_up(model.NFET,     0.42, 0.15, 1.25, 0.15, 0.04, 0.30)
LOW_UP     = made_up(model.PFET_HVT, 0.42, 0.15, 1.40, 0.35, 0.04, 0.30)
LOW_DOWN   = made_up(model.NFET,     0.42, 1.00, 1.50, 0.65, 0.02, 0.30)
ITERATIONS = 1000


def test_explicit_high_matches_the_hand_calculation():
    # n VT of the pull-up  1.5 * 0.025851261                    = 0.038776892 V
    # n VT of the pull-down  1.25 * 0.025851261                 = 0.032314076 V
    # a_up    (0.05 + 0.30) / 0.038776892                       = 9.025994 per V
    # a_down  0.04 / 0.032314076                                = 1.237851 per V
    # constant  ln(5.6e-7 / 2.8e-7) + (0.5 - 0.70) / 0.038776892
    #           + 0.15 / 0.032314076 + 9.025994 * 0.5
    #         = 0.693147 - 5.157711 + 4.641940 + 4.512997       = 4.690373
    # VH  4.690373 / (9.025994 + 1.237851)                      = 0.456980 V
    assert model.explicit_high(HIGH_UP, HIGH_DOWN, VDD) == pytest.approx(0.456980, abs=1e-6)


def log_high_balance(up, down, vb):
    """ln I of the on pfet (gate at VSS, body VB) less ln I of the off nfet, VDS factor 1."""
    vt, source_drain = up.vt, VDD - vb
    log_up = (math.log(up.beta) + (VDD - up.vth0 + (up.eta_d + up.eta_b) * source_drain) / (up.n * vt)
              + math.log(1 - math.exp(-source_drain / vt)))
    log_down = math.log(down.beta) + (-down.vth0 + down.eta_d * vb) / (down.n * down.vt)
    return log_up - log_down


def log_low_balance(up, down, vb):
    """ln I of the off pfet (gate at VDD), VDS factor 1, less ln I of the on nfet."""
    vt, source_drain = down.vt, VDD - vb
    log_up = math.log(up.beta) + (-up.vth0 + (up.eta_d + up.eta_b) * source_drain) / (up.n * up.vt)
    log_down = (math.log(down.beta) + (VDD - down.vth0 + down.eta_d * vb) / (down.n * vt)
                + math.log(1 - math.exp(-vb / vt)))
    return log_up - log_down


def fixed_point(balance, up, down):
    """VB from VB + balance / (a_up + a_down), the balance's linear slope.

    The step contracts while the on device's VDS is over about 2 VT, which
    each case here keeps.
    """
    slope = (up.eta_d + up.eta_b) / (up.n * up.vt) + down.eta_d / (down.n * down.vt)
    vb = VDD / 2
    for _ in range(ITERATIONS):
        step = balance(up, down, vb) / slope
        vb += step
        if abs(step) < 1e-12:
            return vb
    pytest.fail(f"the fixed point did not settle within {ITERATIONS} steps")


def test_closed_high_matches_a_fixed_point_iteration():
    level = model.closed_high(HIGH_UP, HIGH_DOWN, VDD)
    expected = fixed_point(log_high_balance, HIGH_UP, HIGH_DOWN)
    assert level.volts == pytest.approx(expected, abs=1e-6)
    assert level.on_vds == pytest.approx(VDD - expected, abs=1e-6)


def test_closed_low_matches_a_fixed_point_iteration():
    level = model.closed_low(LOW_UP, LOW_DOWN, VDD)
    expected = fixed_point(log_low_balance, LOW_UP, LOW_DOWN)
    assert level.volts == pytest.approx(expected, abs=1e-6)
    assert level.on_vds == pytest.approx(expected, abs=1e-6)


# The off device's threshold moves the on device's VDS across 4 VT.
@pytest.mark.parametrize("side, vth0, on_vt, below", [
    ("high", 0.1315, 3.90, True),
    ("high", 0.1297, 4.10, False),
    ("low",  0.3432, 3.90, True),
    ("low",  0.3412, 4.11, False),
], ids=["VH under 4 VT", "VH over 4 VT", "VL under 4 VT", "VL over 4 VT"])
def test_level_is_marked_below_4_vt_on_its_side_of_the_mark(side, vth0, on_vt, below):
    if side == "high":
        level = model.closed_high(HIGH_UP, replace(HIGH_DOWN, vth0=vth0), VDD)
    else:
        level = model.closed_low(replace(LOW_UP, vth0=vth0), LOW_DOWN, VDD)
    assert level.on_vds / HIGH_UP.vt == pytest.approx(on_vt, abs=0.01)
    assert level.below is below


# ------------------------------------------------------------------------------
# Junctions
# ------------------------------------------------------------------------------

# inv_1's logic nfet source junction as extracted, with the fit's weff
SOURCE_AREA       = 0.2226    # um2
SOURCE_PERIMETER  = 1.9       # um
JUNCTION_VBS      = 0.35      # V


def test_junction_current_matches_the_hand_calculation():
    # Tnom = 303.15 K, T = 398.15 K
    # Eg(Tnom)  1.16 - 7.02e-4 * 303.15^2 / (303.15 + 1108)              = 1.114283 eV
    # Eg(T)     1.16 - 7.02e-4 * 398.15^2 / (398.15 + 1108)              = 1.086114 eV
    # exponent  1.114283 / (8.617087e-5 * 303.15)
    #           - 1.086114 / (8.617087e-5 * 398.15) + 2 ln(398.15 / 303.15)
    #         = 42.65573 - 31.65689 + 0.54520                            = 11.54405
    # scale     exp(11.54405 / 1.2928)                                   = 7551.43
    # Is(Tnom)  0.00275 * 0.2226e-12 + 6e-10 * (1.9 - 0.368) * 1e-6      = 1.53135e-15 A
    # Is(T)     7551.43 * 1.53135e-15                                    = 1.15639e-11 A
    # VT        8.617087e-5 * 398.15                                     = 0.0343089 V
    # I         1.15639e-11 * (exp(0.35 / (1.2928 * 0.0343089)) - 1)
    #         = 1.15639e-11 * (exp(7.890954) - 1) = 1.15639e-11 * 2671.99 = 3.08986e-8 A
    current = model.junction_current(N_JUNCTION, SOURCE_AREA, SOURCE_PERIMETER, 0.368, JUNCTION_VBS, 125.0)
    assert current == pytest.approx(3.08986e-8, rel=1e-5)


def bsim4_saturation(junction, area_um2, perimeter_um, gate_edge_um, temp_c):
    """BSIM4's junction saturation current with tempmod 0 and permod 1."""
    boltzmann = 8.617087e-5
    temp, tnom = temp_c + 273.15, junction.tnom_c + 273.15
    gap_temp = 1.16 - 7.02e-4 * temp ** 2 / (temp + 1108.0)
    gap_tnom = 1.16 - 7.02e-4 * tnom ** 2 / (tnom + 1108.0)
    exponent = gap_tnom / (boltzmann * tnom) - gap_temp / (boltzmann * temp) + junction.xtis * math.log(temp / tnom)
    at_tnom = (junction.jss * area_um2 * 1e-12 + junction.jsws * (perimeter_um - gate_edge_um) * 1e-6
               + junction.jswgs * gate_edge_um * 1e-6)
    return at_tnom * math.exp(exponent / junction.njs)


def test_saturation_current_scales_with_temperature_as_bsim4_has_it():
    junction = Junction(1e-3, 2e-10, 1e-10, 1.1, 3.0, 25.0)
    found = model.saturation_current(junction, 0.5, 3.0, 0.6, -40.0)
    assert found == pytest.approx(bsim4_saturation(junction, 0.5, 3.0, 0.6, -40.0), rel=1e-12)
    assert model.saturation_current(junction, 0.5, 3.0, 0.6, 25.0) == pytest.approx(
        1e-3 * 0.5e-12 + 2e-10 * 2.4e-6 + 1e-10 * 0.6e-6, rel=1e-12)


def junction_deck():
    """The lvt nfet's source junction at VBS = 0.35 V, its drain tied to its body; beside it
    an lvt nfet that is on, VGS = VDS = 0.5 V, with 0.45 V of forward body bias."""
    return spice.header(HOT, title="source junction at 125 C") + "\n".join([
        f"VB b 0 {JUNCTION_VBS}",
        f"X1 b 0 0 b {model.NFET_LVT} w=0.42 l=0.15 ad={SOURCE_AREA} as={SOURCE_AREA} "
        f"pd={SOURCE_PERIMETER} ps={SOURCE_PERIMETER}",
        "VON on 0 0.5",
        "VBON bon 0 0.45",
        f"X2 on on 0 bon {model.NFET_LVT} w=0.42 l=0.15 ad={SOURCE_AREA} as={SOURCE_AREA} "
        f"pd={SOURCE_PERIMETER} ps={SOURCE_PERIMETER}",
        ".control",
        "set num_threads=1",
        "op",
        f'echo "ibs = $&@m.x1.m{model.NFET_LVT}[ibs]"',
        f'echo "on_isub = $&@m.x2.m{model.NFET_LVT}[isub]"',
        f'echo "on_ibs = $&@m.x2.m{model.NFET_LVT}[ibs]"',
        ".endc",
        ".end",
    ]) + "\n"


# runs ngspice
@pytest.fixture(scope="module")
def hot_junction(tmp_path_factory):
    """The tt_125C fit of the lvt nfet and ngspice's source junction current, side by side."""
    folder = tmp_path_factory.mktemp("junction")
    with ThreadPoolExecutor(max_workers=allowed_workers(2)) as pool:
        table = pool.submit(fitted_table, [HOT], folder / "fit", fit.SIZES[:1])
        figures = pool.submit(spice.run, junction_deck(), folder / "op", ("ibs", "on_isub", "on_ibs"))
        return table.result()[HOT.name].check(HOT.process, HOT.temp), figures.result()


# runs ngspice
def test_junction_current_meets_ngspice_at_125c_within_5_percent(hot_junction):
    parameters, figures = hot_junction
    device = parameters.of(model.NFET_LVT, 0.42, 0.15)
    current = model.junction_current(device.junction, SOURCE_AREA, SOURCE_PERIMETER, device.weff, JUNCTION_VBS,
                                     HOT.temp)
    assert current == pytest.approx(figures["ibs"], rel=0.05), (current, figures["ibs"])


# runs ngspice
def test_impact_ionisation_is_a_millionth_of_the_junction_current_at_125c(hot_junction):
    """The node model carries no impact-ionisation current into the body."""
    _, figures = hot_junction
    assert 0 <= figures["on_isub"] < 1e-6 * figures["on_ibs"], (figures["on_isub"], figures["on_ibs"])


# ------------------------------------------------------------------------------
# Fitted table
# ------------------------------------------------------------------------------

TABLE_DEVICE = Device(model.NFET_LVT, 0.42, 0.15, 27.0, 1.63936, 0.60626, 0.06771, 0.2605, 0.2854, 1221,
                      N_JUNCTION, 0.368)


def table(tmp_path, change=lambda lines: lines):
    path = tmp_path / "fit.csv"
    path.write_text("\n".join(change(fit.table_text([(TT, TABLE_DEVICE)]).splitlines())) + "\n")
    return path


def test_table_round_trips_a_device(tmp_path):
    parameters = model.read_table(table(tmp_path))
    assert list(parameters) == ["tt_027C"]
    assert parameters["tt_027C"].check("tt", 27.0).of(model.NFET_LVT, 0.42, 0.15) == TABLE_DEVICE


def wrong_header(lines):
    return [lines[0], lines[1].replace("vth0_v", "vth_v"), *lines[2:]]


def non_number(lines):
    cells = lines[2].split(",")
    cells[model.FIELDS.index("eta_b")] = "0.26o5"
    return [*lines[:2], ",".join(cells)]


def not_finite(lines):
    cells = lines[2].split(",")
    cells[model.FIELDS.index("n")] = "nan"
    return [*lines[:2], ",".join(cells)]


def wrong_field_count(lines):
    return [*lines[:2], lines[2].rsplit(",", 1)[0]]


@pytest.mark.parametrize("change, message", [
    (wrong_header,      "the header is not corner,process,temp_c"),
    (non_number,        rf"line 3 \({model.NFET_LVT} at tt_027C\): could not convert string to float: '0.26o5'"),
    (wrong_field_count, f"line 3 has {len(model.FIELDS) - 1} fields, not {len(model.FIELDS)}"),
    (not_finite,        rf"line 3 \({model.NFET_LVT} at tt_027C\): n not finite"),
], ids=["wrong header", "non-number", "wrong field count", "nan"])
def test_damaged_table_fails(tmp_path, change, message):
    with pytest.raises(ModelError, match=message):
        model.read_table(table(tmp_path, change))


def test_missing_table_fails(tmp_path):
    with pytest.raises(ModelError, match="fit.csv is missing; run make fit"):
        model.read_table(tmp_path / "fit.csv")


# ------------------------------------------------------------------------------
# Netlist devices
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("key", ["ad", "as", "pd", "ps"])
def test_device_line_without_its_junction_geometry_fails(key):
    text = "\n".join(" ".join(word for word in line.split() if not word.startswith(f"{key}="))
                     if line.startswith("X3") else line for line in INV_NETLIST.splitlines())
    with pytest.raises(ModelError, match=f"{CELL}: device X3 has no {key}$"):
        model.read_instances(text, CELL)


def test_netlist_without_the_subcircuit_fails():
    with pytest.raises(ModelError, match="the netlist holds no subcircuit safebody__nand2_1"):
        model.read_instances(INV_NETLIST, "safebody__nand2_1")


def test_body_net_must_be_one():
    ports, instances = model.read_instances(INV_NETLIST, CELL)
    assert ports == ("A", "Y", "VDD", "VSS")
    assert model.body_net(instances, CELL) == "vb"

    static = [replace(i, body="VSS" if "nfet" in i.model else "VDD") for i in instances[2:]]
    with pytest.raises(ModelError, match=f"{CELL}: found 0 body nets \\(none\\), not one"):
        model.body_net(static, CELL)
    second = [replace(i, drain="vb2" if i.drain == "vb" else i.drain, body="vb2") for i in instances[:2]]
    with pytest.raises(ModelError, match=f"{CELL}: found 2 body nets \\(vb, vb2\\), not one"):
        model.body_net(instances + second, CELL)


# ------------------------------------------------------------------------------
# Node model
# ------------------------------------------------------------------------------

def test_net_that_reaches_only_gates_is_refused():
    _, instances = model.read_instances(INV_NETLIST, CELL)
    with pytest.raises(ModelError, match="inv_1: nets A reach only gates and have no DC level"):
        model.body_level(instances, "vb", made_up_parameters(), {}, VDD, 27.0, "inv_1")


def test_solve_that_cannot_settle_within_the_sweep_limit_fails(monkeypatch):
    _, instances = model.read_instances(INV_NETLIST, CELL)
    _, solution = model.body_level(instances, "vb", made_up_parameters(), {"A": 0.0}, VDD, 27.0, "inv_1")
    assert solution.sweeps > 1
    monkeypatch.setattr(model, "SOLVE_SWEEPS", 1)
    with pytest.raises(ModelError, match="inv_1: the node model did not settle within 1 sweeps"):
        model.body_level(instances, "vb", made_up_parameters(), {"A": 0.0}, VDD, 27.0, "inv_1")


def test_unfitted_size_is_refused_by_name():
    with pytest.raises(ModelError, match=f"corner tt_027C has no fit of {model.NFET_LVT} 0.84/0.15"):
        made_up_parameters().of(model.NFET_LVT, 0.84, 0.15)


def test_parameters_of_another_temperature_are_refused():
    parameters = made_up_parameters()
    assert parameters.check("tt", 27.0) is parameters
    with pytest.raises(ModelError, match="the fit of tt_027C is at tt and 27 C, not tt and 125 C"):
        parameters.check("tt", 125.0)


# The second simulation steps A from VDD to VSS at 1 us and reads VB at the
# half and the end of the run, which shows that VB has settled.
SETTLE_STOP  = "200u"
SETTLE_HALF  = "100u"
SETTLED_V    = 1e-4


def settle_deck(netlist):
    return spice.header(TT, title="inv_1 VH, second simulation") + "\n".join([
        ".option method=gear reltol=1e-4 abstol=1e-16 chgtol=1e-16",
        f".include {netlist}",
        "VDD VDD 0 {vdd}",
        "VSS VSS 0 0",
        "VA A 0 PWL(0 {vdd} 1u {vdd} 1.001u 0)",
        f"XDUT A Y VDD VSS {CELL}",
        f".tran 1u {SETTLE_STOP}",
        ".control",
        "set num_threads=1",
        "run",
        f"meas tran vb_half find v(xdut.vb) at={SETTLE_HALF}",
        f"meas tran vb_end find v(xdut.vb) at={SETTLE_STOP}",
        ".endc",
        ".end",
    ]) + "\n"


# runs ngspice
@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    """The tt_027C table fitted in this test's folder, then inv_1's VB in a transient."""
    folder = tmp_path_factory.mktemp("typical")
    netlist = built(EXTRACTED)
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(spice, "workers", allowed_workers)
        parameters = fitted_table([TT], folder / "fit")[TT.name].check(TT.process, TT.temp)
    return parameters, spice.run(settle_deck(netlist), folder / "settle", ("vb_half", "vb_end"))


# runs ngspice
def test_node_model_vh_of_inv_1_meets_a_transient_within_50_mv(typical):
    parameters, figures = typical
    _, instances = model.read_instances(EXTRACTED.read_text(), CELL)
    body = model.body_net(instances, CELL)
    high, _ = model.body_level(instances, body, parameters, {"A": 0.0}, TT.vdd, TT.temp, f"{CELL} at {TT.name}")
    assert abs(figures["vb_end"] - figures["vb_half"]) <= SETTLED_V, figures
    assert abs(high - figures["vb_end"]) <= 0.050, (f"VH {high:.4f} V by the node model, "
                                                    f"{figures['vb_end']:.4f} V by ngspice")


# ------------------------------------------------------------------------------
# Delay ratio
# ------------------------------------------------------------------------------

DELAY_N     = made_up(model.NFET_LVT, 0.42, 0.15, 1.64, 0.606, 0.068, 0.260, temp_c=27.0)
DELAY_P     = made_up(model.PFET,     0.84, 0.15, 2.35, 0.690, 0.127, 0.405, temp_c=27.0)
DELAY_HIGH  = 0.45
DELAY_LOW   = 0.05
LOAD        = 1e-15
INTERVALS   = 4000


def trapezoid_delay(current_at):
    """Equation 2.13: ln 2 C R, R = 2/VDD times the integral of V/I(V) over VDD/2 to VDD."""
    step = (VDD / 2) / INTERVALS
    values = [v / current_at(v) for v in (VDD / 2 + k * step for k in range(INTERVALS + 1))]
    integral = step * (sum(values) - (values[0] + values[-1]) / 2)
    return math.log(2) * LOAD * 2 / VDD * integral


def test_delay_ratio_with_no_gain_is_the_body_factor():
    fall, rise = model.delay_ratio(DELAY_N, DELAY_P, VDD, DELAY_HIGH, DELAY_LOW)
    assert fall == pytest.approx(math.exp(-DELAY_N.eta_b * DELAY_HIGH / (DELAY_N.n * DELAY_N.vt)), rel=1e-12)
    assert rise == pytest.approx(math.exp(-DELAY_P.eta_b * (VDD - DELAY_LOW) / (DELAY_P.n * DELAY_P.vt)), rel=1e-12)


@pytest.mark.parametrize("gain", [0.0, 0.3])
def test_fall_delay_matches_a_trapezoid_integration(gain):
    # the nfet's VDS is VOUT, and its body VH - gain (VDD - VOUT)
    def current_at(vout):
        return model.drain_current(DELAY_N, VDD, vout, DELAY_HIGH - gain * (VDD - vout))

    found = model.fall_delay(DELAY_N, LOAD, VDD, DELAY_HIGH, gain)
    assert found == pytest.approx(trapezoid_delay(current_at), rel=1e-3)


@pytest.mark.parametrize("gain", [0.0, 0.3])
def test_rise_delay_matches_a_trapezoid_integration(gain):
    # the pfet's source-drain voltage is VDD - VOUT, and its body VL + gain VOUT
    def current_at(source_drain):
        body = DELAY_LOW + gain * (VDD - source_drain)
        return model.drain_current(DELAY_P, VDD, source_drain, VDD - body)

    found = model.rise_delay(DELAY_P, LOAD, VDD, DELAY_LOW, gain)
    assert found == pytest.approx(trapezoid_delay(current_at), rel=1e-3)
