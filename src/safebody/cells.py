# ==============================================================================
# cells.py    Cell objects and the writer of their views
# ==============================================================================

from pathlib import Path

from safebody import circuits
from safebody.layout.cell import layout
from safebody.views.cdl import cdl_text, twin_text
from safebody.views import write_view
from safebody.views.lef import lef_text, write_site
from safebody.views.verilog import verilog_text

SITE_FILE = "safebody_site.lef"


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

    def write(self, folder):
        """Write GDS, CDL, LEF and Verilog of the cell, and the site LEF."""
        texts = self.views()
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        self.drawing.write_gds(folder / f"{self.name}.gds")
        for suffix, text in texts.items():
            write_view(folder / f"{self.name}{suffix}", text)
        write_site(folder / SITE_FILE)
        return [folder / f"{self.name}{s}" for s in (".gds", *texts)]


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
