# ---------------------------------------------------------------------------
# layout_table.py
# Drawn sizes of the cells, from their GDS
# ---------------------------------------------------------------------------
# The layout table of README.md is printed by this script (make layout-table).
#
# Usage: $PYTHON_EXE scripts/layout_table.py [CELL ...]

import os
import re
import sys

try:
    import klayout.db as db
except ImportError:
    import pya as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELLS = ["cell_6db", "cell_3db", "cell_1p5db", "cell_0p75db", "rf_core", "driver"]
DEVICE = re.compile(r"^X(M\w+)\s.*\bsky130_fd_pr__[np]fet_01v8\b.*\bW=([0-9.]+)", re.IGNORECASE)


def fail(message):
    print(f"layout_table: {message}", file=sys.stderr)
    sys.exit(1)


def size(cell):
    path = os.path.join(ROOT, "build", "layout", f"{cell}.gds")
    if not os.path.isfile(path):
        fail(f"no {path}: run make layout")
    layout = db.Layout()
    layout.read(path)
    tops = [top for top in layout.top_cells() if top.name == cell]
    if not tops:
        fail(f"{path} has no top cell {cell}")
    box = tops[0].dbbox()
    if box.empty():
        fail(f"{path}: cell {cell} is empty")
    return box.width(), box.height()


def transistors(cell):
    path = os.path.join(ROOT, "build", "xschem", f"{cell}.spice")
    if not os.path.isfile(path):
        return ""
    with open(path) as handle:
        devices = [match for match in map(DEVICE.match, handle) if match]

    # Repeated devices (MPb_sh3, MPb_se0, ...) of one width shown once
    groups = {}
    for match in devices:
        groups.setdefault(match[1].split("_")[0], []).append(float(match[2]))
    words = []
    for name, widths in groups.items():
        if len(widths) > 1 and len(set(widths)) == 1:
            words.append(f"{name} {len(widths)} x {widths[0]:g}")
        else:
            words.extend(f"{match[1]} {float(match[2]):g}" for match in devices
                         if match[1].split("_")[0] == name)
    return ", ".join(words)


def main(cells):
    print("| Cell | Size (um) | Area (um2) | Transistor widths (um) |")
    print("|---|---|---|---|")
    for cell in cells:
        width, height = size(cell)
        print(f"| {cell} | {width:.1f} x {height:.1f} | {width * height:,.0f} | {transistors(cell)} |")


main(sys.argv[1:] or CELLS)
