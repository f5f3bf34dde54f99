# ==============================================================================
# stream.py    Stream the routed block to GDS with KLayout
# ==============================================================================
#
# Run as klayout -b -r block/stream.py -rd def=D -rd lefs="L ..." \
#     -rd layouts="G ..." -rd map=M -rd top=T -rd out=O

import os
import sys

import klayout.db as db

# ------------------------------------------------------------------------------
# Arguments
# ------------------------------------------------------------------------------

def argument(name):
    value = globals().get(name)
    if not value:
        sys.stderr.write(f"stream: -rd {name}=... is not given\n")
        sys.exit(1)
    return value


def_path     = argument("def")
lef_paths    = argument("lefs").split()
layout_paths = argument("layouts").split()
map_path     = argument("map")
top_name     = argument("top")
out_path     = argument("out")

# ------------------------------------------------------------------------------
# Routed database
# ------------------------------------------------------------------------------

# KLayout reads relative map and LEF paths from the DEF's own folder.
options = db.LoadLayoutOptions()
config  = options.lefdef_config
config.map_file               = os.path.abspath(map_path)
config.read_lef_with_def      = False
config.lef_files              = [os.path.abspath(path) for path in lef_paths]
config.produce_cell_outlines  = False

layout = db.Layout()
layout.read(def_path, options)
top = layout.cell(top_name)
if top is None:
    sys.stderr.write(f"stream: {def_path} has no cell {top_name}\n")
    sys.exit(1)

# ------------------------------------------------------------------------------
# Cells' own layouts
# ------------------------------------------------------------------------------

# The LEF abstracts are emptied and the GDS of each cell merged in by name,
# so every instance takes the cell's drawn layout.
abstracts = {cell.name for cell in layout.each_cell()
             if cell.cell_index() != top.cell_index() and not cell.name.startswith("VIA_")}
for cell in layout.each_cell():
    if cell.name in abstracts:
        cell.clear()
for path in layout_paths:
    layout.read(path)

problems = []
for name in sorted(abstracts):
    cell = layout.cell(name)
    if cell is None or cell.is_empty():
        problems.append(f"{name} has no drawn layout")
for cell in layout.top_cells():
    if cell.cell_index() != top.cell_index():
        problems.append(f"{cell.name} is not under {top_name}")
if problems:
    sys.stderr.write("stream: " + "; ".join(problems) + "\n")
    sys.exit(1)

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

layout.write(out_path)
print(f"stream: {out_path}, {len(abstracts)} cells under {top_name}")
