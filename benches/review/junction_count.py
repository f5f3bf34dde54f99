# ==============================================================================
# junction_count.py    Junction current of inv_1 counted once and twice
# ==============================================================================
#
# With the output high at tt and 125 C, the logic nfet's source junction is
# forward biased. Its current is read from the transistor alone, then with a
# kit diode added on the same area and perimeter. Run from the project's root
# with PYTHONPATH=src .venv/bin/python benches/review/junction_count.py

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from safebody import cells, spice

CELL    = "safebody__inv_1"
NETLIST = Path("build/cells") / f"{CELL}.cdl"
CORNER  = spice.Corner("tt_125C", "tt", 0.5, 125)
DEVICE  = "m.xdut.xmn.msky130_fd_pr__nfet_01v8_lvt"


def deck(netlist, with_diode):
    area, perimeter = cells.inv(1).junctions[("MN", "source")]
    lines = [
        f".include {netlist.resolve()}",
        "VDD VDD 0 {vdd}",
        "VSS VSS 0 0",
        "VA A 0 0",
        f"XDUT A Y VDD VSS {CELL}",
    ]
    # With the diode added, ngspice's gmin and source stepping both failed to
    # find the operating point; a starting guess for VB lets Newton converge.
    if with_diode:
        lines += [
            ".nodeset v(xdut.vb)=0.35",
            "VPROBE XDUT.VB ANODE 0",
            f"XD ANODE VSS sky130_fd_pr__diode_pw2nd_05v5 area={area} perim={perimeter}",
        ]
    lines += [
        ".control",
        "set num_threads=1",
        "op",
        'echo "vb = $&v(xdut.vb)"',
        f'echo "transistor_junction_na = $&@{DEVICE}[ibs]"',
    ]
    if with_diode:
        lines.append('echo "diode_na = $&i(vprobe)"')
    lines += [".endc", ".end"]
    return spice.header(CORNER, title=f"{CELL} junction count") + "\n".join(lines) + "\n"


def measure(netlist, folder):
    """Figures with the junction counted once and twice."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise spice.SpiceError(f"{netlist} is missing; run make cells")
    folder = Path(folder)
    with ThreadPoolExecutor(max_workers=spice.workers(2)) as pool:
        once = pool.submit(spice.run, deck(netlist, False), folder / "once", ("vb", "transistor_junction_na"))
        twice = pool.submit(spice.run, deck(netlist, True), folder / "twice",
                            ("vb", "transistor_junction_na", "diode_na"))
        return {"once": once.result(), "twice": twice.result()}


def main():
    try:
        figures = measure(NETLIST, Path("build/review/junction_count"))
    except spice.SpiceError as error:
        print(f"junction_count: {error}", file=sys.stderr)
        return 1
    once, twice = figures["once"], figures["twice"]
    print(f"once.vb = {once['vb']:.4f}")
    print(f"once.transistor_junction_na = {once['transistor_junction_na'] * 1e9:.3f}")
    print(f"twice.vb = {twice['vb']:.4f}")
    print(f"twice.transistor_junction_na = {twice['transistor_junction_na'] * 1e9:.3f}")
    print(f"twice.diode_na = {twice['diode_na'] * 1e9:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
