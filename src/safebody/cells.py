# ==============================================================================
# cells.py    Cell objects and the writer of their views
# ==============================================================================

import shutil
import subprocess
from pathlib import Path

from safebody import characterise, circuits
from safebody.layout.cell import layout
from safebody.views.cdl import cdl_text, twin_text
from safebody.views import write_view
from safebody.views.lef import lef_text, write_site
from safebody.views.verilog import verilog_text

SITE_FILE        = "safebody_site.lef"
DEFAULT_CORNERS  = tuple(characterise.GRIDS)

# The package is installed editable from the tree, so the project's root is
# two folders above this file's.
PROJECT          = Path(__file__).resolve().parents[2]
CONFIGURATION    = Path("signoff") / "safebody.toml"


class LibertyError(Exception):
    pass


class Cell:
    def __init__(self, topology):
        self.topology = topology.check()
        self.layout = layout(self.topology)
        self.drawing = self.layout.drawing

    @property
    def name(self):
        return self.topology.cell_name

    @property
    def junctions(self):
        """Drain and source areas and perimeters of the layout's devices."""
        placement = self.layout.placement
        return placement.junctions() if placement is not None else {}

    def twin(self):
        """Static twin of a GLBB cell, a bench netlist with this layout's junctions."""
        return twin_text(self.topology, self.junctions)

    def views(self):
        """Text of every view but the GDS, built before anything is written."""
        return {
            ".cdl": cdl_text(self.topology, self.junctions),
            ".lef": lef_text(self.topology, self.drawing),
            ".v":   verilog_text(self.topology),
        }

    def write(self, folder, corners=DEFAULT_CORNERS):
        """Write GDS, CDL, LEF and Verilog of the cell, the site LEF, and the
        Liberty of each corner as CELL_CORNER.lib, none when CORNERS is empty."""
        corners = characterise.corner_names(corners)
        texts = self.views()
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        self.drawing.write_gds(folder / f"{self.name}.gds")
        for suffix, text in texts.items():
            write_view(folder / f"{self.name}{suffix}", text)
        write_site(folder / SITE_FILE)
        written = [folder / f"{self.name}{s}" for s in (".gds", *texts)]
        if corners:
            written += write_liberty([self.name], folder, corners, library=self.name)
        return list(dict.fromkeys(written))


# ------------------------------------------------------------------------------
# Liberty of written cells
# ------------------------------------------------------------------------------

def project_root():
    """Folder that holds signoff/safebody.toml, found from this package's place."""
    if not (PROJECT / CONFIGURATION).is_file():
        raise LibertyError(f"no {CONFIGURATION} in {PROJECT}; Liberty is written only from the "
                           f"project's tree, with the package installed editable from it")
    return PROJECT


def extract(names, folder, root):
    """Netlist of each cell whose views FOLDER holds, by one signoff extract."""
    folder = Path(folder).resolve()
    extracted = folder / "extracted"
    logs = extracted / "signoff"
    if shutil.which("signoff") is None:
        raise LibertyError("signoff is not on PATH; Liberty needs signoff extract")

    # netlists of an earlier extraction would hide a missing one
    for name in names:
        (extracted / f"{name}.spice").unlink(missing_ok=True)

    command = ["signoff", "extract", str(CONFIGURATION), "-D", f"cells={folder}",
               "--to", str(extracted), "--out", str(logs), *names]
    result = subprocess.run(command, cwd=root, capture_output=True, text=True)
    said = [line.strip() for line in (result.stdout + result.stderr).splitlines() if line.strip()]
    if result.returncode != 0:
        last = f": {said[-1]}" if said else ""
        raise LibertyError(f"signoff extract exited with {result.returncode}{last}; its logs are in {logs}")
    netlists = {name: extracted / f"{name}.spice" for name in names}
    missing = [name for name, path in netlists.items() if not path.is_file()]
    if missing:
        raise LibertyError(f"signoff extract wrote no netlist of {', '.join(missing)} in {extracted}; "
                           f"its logs are in {logs}")
    return netlists


def write_liberty(names, folder, corners, library):
    """Extract the cells whose views FOLDER holds, characterise them at CORNERS
    and write LIBRARY_CORNER.lib and its body report into FOLDER.

    The ngspice runs are kept under the project's build/char, beside those of
    make lib, which they reuse when deck and netlist are the same.
    """
    corners = characterise.corner_names(corners)
    root = project_root()
    netlists = extract(names, folder, root)
    results = characterise.characterise(names, corners, root=root / "build" / "char", netlists=netlists)
    return characterise.write_views(names, corners, results, folder, folder, library=library)


# ------------------------------------------------------------------------------
# Families
# ------------------------------------------------------------------------------

def inv(drive=1):
    return Cell(circuits.inv(drive))


def xor2(drive=1):
    return Cell(circuits.topology("xor2", drive))


def xnor2(drive=1):
    return Cell(circuits.topology("xnor2", drive))


def gt1(drive=1):
    return Cell(circuits.topology("gt1", drive))


def tap():
    return Cell(circuits.tap())


def cell(family, drive=1):
    return Cell(circuits.topology(family, drive))
