# ==============================================================================
# lef.py    LEF abstracts of cells and the site
# ==============================================================================

from safebody.circuits import SUPPLIES, Topology
from safebody.layout.geometry import Drawing
from safebody.technology import ROW_HEIGHT, SITE_NAME, SITE_WIDTH
from safebody.views import write_view

HEADER = [
    "VERSION 5.7 ;",
    'BUSBITCHARS "[]" ;',
    'DIVIDERCHAR "/" ;',
]
ROUTING_LAYERS = ("li1", "met1")
NOTE = "# Written by safebody.views.lef from the cell's layout; do not edit."


def _f(value):
    return f"{value:.3f}".rstrip("0").rstrip(".") if value != 0 else "0"


def _rect(r):
    return f"RECT {_f(r.x0)} {_f(r.y0)} {_f(r.x1)} {_f(r.y1)} ;"


def site_text():
    lines = HEADER + [
        NOTE.replace("cell's layout", "template"),
        "",
        f"SITE {SITE_NAME}",
        "  CLASS CORE ;",
        "  SYMMETRY Y ;",
        f"  SIZE {_f(SITE_WIDTH)} BY {_f(ROW_HEIGHT)} ;",
        f"END {SITE_NAME}",
        "",
        "END LIBRARY",
    ]
    return "\n".join(lines) + "\n"


def symmetry(topology):
    """GLBB cells two rows high may not be flipped about X (design review R6)."""
    return "Y" if topology.rows > 1 else "X Y"


def lef_text(topology, drawing):
    if not isinstance(topology, Topology):
        raise TypeError(f"a LEF abstract needs a topology, not {type(topology).__name__}")
    if not isinstance(drawing, Drawing):
        raise TypeError(f"a LEF abstract needs a drawing, not {type(drawing).__name__}")
    topology.check()
    if drawing.name != topology.cell_name:
        raise ValueError(f"drawing {drawing.name} is not the layout of {topology.cell_name}")
    ports = list(topology.inputs) + list(topology.outputs) + list(SUPPLIES)
    name = topology.cell_name
    lines = HEADER + [NOTE, "", f"MACRO {name}"]
    lines.append("  CLASS CORE WELLTAP ;" if topology.kind == "tap" else "  CLASS CORE ;")
    lines += [
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {name} 0 0 ;",
        f"  SIZE {_f(drawing.width)} BY {_f(drawing.height)} ;",
        f"  SYMMETRY {symmetry(topology)} ;",
        f"  SITE {SITE_NAME} ;",
    ]
    for port in ports:
        shapes = {layer: drawing.on(layer, port) for layer in ROUTING_LAYERS}
        if not any(shapes.values()):
            raise ValueError(f"{name}: port {port} has no li1 or met1 shape")
        if port in topology.inputs:
            direction, use = "INPUT", "SIGNAL"
        elif port in topology.outputs:
            direction, use = "OUTPUT", "SIGNAL"
        else:
            direction, use = "INOUT", "POWER" if port == "VDD" else "GROUND"
        lines += [f"  PIN {port}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        if port in SUPPLIES:
            lines.append("    SHAPE ABUTMENT ;")
        lines.append("    PORT")
        for layer in ROUTING_LAYERS:
            if shapes[layer]:
                lines.append(f"      LAYER {layer} ;")
                lines += [f"        {_rect(r)}" for r in shapes[layer]]
        lines += ["    END", f"  END {port}"]
    obstructions = {layer: [s.rect for s in drawing.shapes
                            if s.layer == layer and s.net not in ports]
                    for layer in ROUTING_LAYERS}
    if any(obstructions.values()):
        lines.append("  OBS")
        for layer in ROUTING_LAYERS:
            if obstructions[layer]:
                lines.append(f"    LAYER {layer} ;")
                lines += [f"      {_rect(r)}" for r in obstructions[layer]]
        lines.append("  END")
    lines += [f"END {name}", "", "END LIBRARY"]
    return "\n".join(lines) + "\n"


def write_lef(topology, drawing, path):
    """Write the abstract; nothing is written when either input is refused."""
    return write_view(path, lef_text(topology, drawing))


def write_site(path):
    return write_view(path, site_text())
