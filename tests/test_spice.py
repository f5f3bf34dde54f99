# ==============================================================================
# test_spice.py    Body levels of inv_1's CDL in ngspice
# ==============================================================================

import os
import shutil
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from safebody import cells, spice

ROOT = Path(__file__).resolve().parents[1]
CELL = "safebody__inv_1"


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    path = tmp_path_factory.mktemp("cdl") / f"{CELL}.cdl"
    path.write_text(cells.inv(1).views()[".cdl"])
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


COLD = spice.Corner("tt_m40C", "tt", 0.5, -40)
HOT  = spice.Corner("tt_125C", "tt", 0.5, 125)


def lone_junction_deck(corner):
    """An lvt nfet of zero junction area, its body 0.25 V above its source."""
    return spice.header(corner, title="zero-area junction") + "\n".join([
        "VB B 0 0.25",
        "VD D 0 0.25",
        "XM D 0 0 B sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15",
        ".control",
        "op",
        'echo "ibs = $&@m.xm.msky130_fd_pr__nfet_01v8_lvt[ibs]"',
        ".endc",
        ".end",
    ]) + "\n"


@pytest.fixture(scope="module")
def bare_netlist(netlist, tmp_path_factory):
    """The same netlist with no junction areas or perimeters."""
    path = tmp_path_factory.mktemp("bare") / f"{CELL}.cdl"
    lines = [" ".join(word for word in line.split() if word.split("=")[0] not in ("AD", "AS", "PD", "PS"))
             for line in netlist.read_text().splitlines()]
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture(scope="module")
def levels(netlist, bare_netlist, tmp_path_factory):
    """One thread a run, the runs side by side."""
    folder = tmp_path_factory.mktemp("levels")
    jobs = {
        ("ss_m40C", "1e-18"): (spice.CORNERS["ss_m40C"], "1e-18"),
        ("ss_m40C", "1e-21"): (spice.CORNERS["ss_m40C"], "1e-21"),
        ("tt_027C", "1e-18"): (spice.CORNERS["tt_027C"], "1e-18"),
        ("ss_m40C", "1e-12"): (spice.CORNERS["ss_m40C"], "1e-12"),
    }
    # the gmin runs, then the settle, bare, cold and hot runs
    with ThreadPoolExecutor(max_workers=spice.workers(len(jobs) + 4)) as pool:
        futures = {key: pool.submit(spice.body_levels, netlist, CELL, corner, folder / f"{key[0]}_{key[1]}", gmin)
                   for key, (corner, gmin) in jobs.items()}
        settle = pool.submit(spice.run, settle_deck(netlist, spice.CORNERS["tt_027C"], "2m"),
                             folder / "settle", ("vb_start", "vb_end"))
        bare = pool.submit(spice.body_levels, bare_netlist, CELL, spice.CORNERS["ss_m40C"], folder / "bare")
        cold = pool.submit(spice.run, lone_junction_deck(COLD), folder / "cold", ("ibs",))
        hot = pool.submit(spice.run, lone_junction_deck(HOT), folder / "hot", ("ibs",))
        result = {key: future.result() for key, future in futures.items()}
        result["settle"] = settle.result()
        result["bare"] = bare.result()
        result["cold"] = cold.result()
        result["hot"] = hot.result()
    return result


# ------------------------------------------------------------------------------
# Design review R4: gmin does not set VB
# ------------------------------------------------------------------------------

def test_gmin_moves_body_at_most_5_mv(levels, capsys):
    coarse, fine = levels[("ss_m40C", "1e-18")], levels[("ss_m40C", "1e-21")]
    with capsys.disabled():
        for name in ("vh", "vl"):
            print(f"\ninv_1 CDL ss_m40C: {name.upper()} moves {1e3 * abs(coarse[name] - fine[name]):.3f} mV "
                  "from gmin 1e-18 to 1e-21")
    for name in ("vh", "vl"):
        assert abs(coarse[name] - fine[name]) <= 0.005, (name, coarse[name], fine[name])


def test_default_gmin_breaks_the_bound(levels, capsys):
    # ngspice's own gmin of 1e-12 S, which the header must override
    default, fine = levels[("ss_m40C", "1e-12")], levels[("ss_m40C", "1e-21")]
    with capsys.disabled():
        print(f"\ninv_1 CDL ss_m40C: VH = {default['vh']:.4f} V with gmin 1e-12")
    assert abs(default["vh"] - fine["vh"]) > 0.005


def test_header_sets_gmin():
    assert ".option gmin=1e-21" in spice.header(spice.CORNERS["ss_m40C"], "1e-21")
    assert f".option gmin={spice.GMIN}" in spice.header(spice.CORNERS["ss_m40C"])
    assert spice.GMIN == "1e-18"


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


def test_junctions_without_area_hold_vb_near_mid_supply(levels, bare_netlist, capsys):
    # the kit's models give a zero-area junction an unphysical current
    assert " AS=" not in bare_netlist.read_text()
    bare, cold, hot = levels["bare"], levels["cold"], levels["hot"]
    with capsys.disabled():
        print(f"\ninv_1 CDL without junction areas, ss_m40C: VH = {bare['vh']:.4f} V, VL = {bare['vl']:.4f} V")
        print(f"zero-area lvt nfet junction at 0.25 V: {cold['ibs']:.3g} A at -40 C, {hot['ibs']:.3g} A at 125 C")
    assert 0.15 < bare["vl"] < bare["vh"] < 0.35
    assert cold["ibs"] > hot["ibs"]


# ------------------------------------------------------------------------------
# Corners and runner
# ------------------------------------------------------------------------------

def test_corners_equal_the_locked_limits():
    limits = tomllib.loads((ROOT / "signoff" / "safebody.limits.toml").read_text())
    locked = {c["name"]: (c["process"], c["vdd"], c["temp"]) for c in limits["corner"]}
    ours = {c.name: (c.process, c.vdd, c.temp) for c in spice.CORNERS.values()}
    assert ours == locked


def test_pool_keeps_the_order_of_its_calls():
    calls = [lambda value=value: value * value for value in (3, 1, 2)]
    assert spice.run_all(calls) == [9, 1, 4]


def test_pool_raises_the_first_failure():
    def broken():
        raise spice.SpiceError("run 2 failed")
    with pytest.raises(spice.SpiceError, match="run 2 failed"):
        spice.run_all([lambda: 1, broken, lambda: 3])


def test_garbled_deck_fails(tmp_path):
    # ngspice's own message, never the runner's for a missing ngspice
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    deck = "* garbled\nX1 a b nosub\nR1 a 0 1k\n.op\n.end\n"
    with pytest.raises(spice.SpiceError, match="exited with 1: Error: unknown subckt: x1 a b nosub"):
        spice.run(deck, tmp_path, ("x",))


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(spice.SpiceError, match="ngspice is not on PATH"):
        spice.run("* any\n.end\n", tmp_path / "run", ("x",))


def test_hung_run_is_killed(tmp_path):
    # a trillion steps of 1 ps cannot end within a guard of 1 s
    deck = ("* hang\nV1 a 0 SIN(0 1 1meg)\nR1 a b 1k\nC1 b 0 1n\n.tran 1p 1 0 1p\n"
            ".control\nset num_threads=1\nsave b\nrun\necho \"x = 1\"\n.endc\n.end\n")
    with pytest.raises(spice.SpiceError, match=f"ngspice did not finish in {tmp_path} within the hang guard of 1 s"):
        spice.run(deck, tmp_path, ("x",), hang_seconds=1)
    assert (tmp_path / "ngspice.log").is_file()
    assert not [pid for pid in os.listdir("/proc") if pid.isdigit() and _cwd(pid) == tmp_path]


def _cwd(pid):
    try:
        return Path(os.readlink(f"/proc/{pid}/cwd"))
    except OSError:
        return None


def test_default_guard_is_far_above_a_run():
    assert spice.HANG_SECONDS >= 3600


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


def test_figure_named_error_is_read(tmp_path):
    deck = ("* error figures\nR1 a 0 1k\nV1 a 0 1\n.control\nop\n"
            "echo \"bbg.vh_error_mv = 3.2\"\necho \"vh_error = 1e-3\"\n.endc\n.end\n")
    assert spice.run(deck, tmp_path, ("bbg.vh_error_mv", "vh_error")) == {"bbg.vh_error_mv": 3.2, "vh_error": 1e-3}


def test_error_line_fails_beside_a_figure(tmp_path):
    # ngspice exits with 0 when a meas fails
    deck = ("* failed meas\nV1 a 0 PWL(0 0 1u 1)\nR1 a 0 1k\n.tran 10n 1u\n.control\nrun\n"
            "meas tran v_at find v(a) at=0.5u\nmeas tran v_late find v(a) at=5u\n.endc\n.end\n")
    with pytest.raises(spice.SpiceError, match="reported: Error: measure  v_late  find\\(AT\\) : out of interval"):
        spice.run(deck, tmp_path, ("v_at",))


def test_failure_lines_exclude_figures_and_title():
    log = ("Circuit: * bbg error bench\nvh_error = 1e-3\nbbg.vh_error_mv = 3.2\n"
           "Error: unknown subckt: x1\nerror_count = 1.2.3\n")
    assert spice.failures(log) == ["Error: unknown subckt: x1", "error_count = 1.2.3"]


def test_measure_at_and_when_are_read(tmp_path):
    deck = ("* meas\nV1 a 0 PWL(0 0 1u 1)\nR1 a 0 1k\n.tran 10n 1u\n.control\nrun\n"
            "meas tran v_at find v(a) at=0.5u\n"
            "meas tran t_when when v(a)=0.3 rise=1\n"
            "meas tran v_when find v(a) when v(a)=0.3 rise=1\n"
            "meas tran v_max max v(a)\n"
            "meas tran v_avg avg v(a) from=0 to=1u\n"
            ".endc\n.end\n")
    figures = spice.run(deck, tmp_path, ("v_at", "t_when", "v_when", "v_max", "v_avg"))
    assert figures == pytest.approx({"v_at": 0.5, "t_when": 0.3e-6, "v_when": 0.3, "v_max": 1.0, "v_avg": 0.5},
                                    rel=1e-3)


def test_measure_lines_as_ngspice_prints_them():
    # in the form that ngspice-45 prints for find at, when, max, avg and trig-targ
    lines = [
        ("v_at                =  5.000000e-01", "v_at", "5.000000e-01"),
        ("t_when              =   3.00000e-07", "t_when", "3.00000e-07"),
        ("vmax                =  1.000000e+00 at=  1.000000e-06", "vmax", "1.000000e+00"),
        ("vavg                =  5.000000e-01 from=  0.000000e+00 to=  1.000000e-06", "vavg", "5.000000e-01"),
        ("t                   =  5.000000e-07 targ=  7.500000e-07 trig=  2.500000e-07", "t", "5.000000e-07"),
    ]
    for line, name, value in lines:
        match = spice.FIGURE.match(line)
        assert match and match.group(1, 2) == (name, value), line


def test_measure_with_an_unknown_suffix_is_not_read():
    assert not spice.FIGURE.match("v = 1.0 at= 2.0 nokit= 3.0")


def test_measure_with_trig_and_targ_is_read(tmp_path):
    deck = ("* meas\nV1 a 0 PWL(0 0 1u 1)\nR1 a 0 1k\n.tran 10n 1u\n.control\nrun\n"
            "meas tran t trig v(a) val=0.25 rise=1 targ v(a) val=0.75 rise=1\n.endc\n.end\n")
    assert spice.run(deck, tmp_path, ("t",))["t"] == pytest.approx(0.5e-6, rel=1e-3)


def test_garbled_figure_is_not_read(tmp_path):
    deck = "* garbled\nR1 a 0 1k\nV1 a 0 1\n.control\nop\necho \"x = 1.2.3\"\n.endc\n.end\n"
    with pytest.raises(spice.SpiceError, match="no figure for x"):
        spice.run(deck, tmp_path, ("x",))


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


def test_header_writes_out_the_section_with_absolute_includes():
    header = spice.header(spice.CORNERS["ss_m40C"])
    includes = [line.split()[1] for line in header.splitlines() if line.startswith(".include")]
    assert includes and all(Path(path).is_absolute() and Path(path).is_file() for path in includes)
    assert any(path.endswith("continuous/parameters_fet_ss.spice") for path in includes)
    assert ".lib" not in header


def section_library(tmp_path, monkeypatch, text):
    kit = tmp_path / "nokit" / "libs.tech" / "combined"
    kit.mkdir(parents=True)
    (kit / "sky130.lib.spice").write_text(text)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setenv("PDK", "nokit")


def test_a_section_without_its_end_fails(tmp_path, monkeypatch):
    section_library(tmp_path, monkeypatch, ".lib tt\n.param a=1\n")
    with pytest.raises(spice.SpiceError, match="no complete section tt"):
        spice.model_section("tt")


def test_a_section_with_a_line_the_header_cannot_write_fails(tmp_path, monkeypatch):
    section_library(tmp_path, monkeypatch, ".lib tt\n.lib other.spice ss\n.endl tt\n")
    with pytest.raises(spice.SpiceError, match="line 2: section tt holds"):
        spice.model_section("tt")


def test_a_section_is_read_alone(tmp_path, monkeypatch):
    section_library(tmp_path, monkeypatch, ".lib ss\n.param a=2\n.endl ss\n"
                                           ".lib tt\n* models\n.param a=1\n.include \"x.spice\"\n.endl tt\n")
    lines = spice.model_section("tt")
    assert lines == [".param a=1", f".include {(tmp_path / 'nokit/libs.tech/combined/x.spice').resolve()}"]


def test_a_run_folder_gets_the_kit_initialisation(tmp_path):
    deck = "* one figure\nR1 a 0 1k\nV1 a 0 1\n.control\nop\necho \"one = 1\"\nquit\n.endc\n.end\n"
    figures = spice.run(deck, tmp_path, ["one"])
    assert figures == {"one": 1.0}
    assert (tmp_path / ".spiceinit").read_text() == spice.initialisation()
    assert "ngbehavior=hsa" in spice.initialisation()
    assert "hs a" in (tmp_path / "ngspice.log").read_text()


def test_a_missing_initialisation_fails(monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(spice.SpiceError, match="initialisation .* is missing"):
        spice.initialisation()


def test_unknown_process_fails():
    with pytest.raises(spice.SpiceError, match="unknown process"):
        spice.header(spice.Corner("nokit_corner", "xx", 0.5, 27))


# ------------------------------------------------------------------------------
# Pool size
# ------------------------------------------------------------------------------

def test_pool_is_capped_by_the_cores(monkeypatch):
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: {0, 1})
    assert spice.workers(8) == 2


def test_pool_is_capped_by_the_jobs(monkeypatch):
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: set(range(8)))
    assert spice.workers(3) == 3
    assert spice.workers(1) == 1


@pytest.mark.parametrize("jobs", [0, -1, None, True, 2.0])
def test_pool_without_jobs_is_refused(jobs):
    with pytest.raises(ValueError, match="at least one job"):
        spice.workers(jobs)
