#!/usr/bin/env python3
"""The datasheet's schematic figures doc/schematic_CELL.png, generated from xschem/CELL.sch.

    schematic_figures.py [CELL ...]

xschem prints the drawing's own extent to SVG in light colours, and rsvg-convert
turns it into PNG, because ImageMagick cannot read xschem's SVG.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["tw_det", "tw_ota", "tw_fb", "tw_latch", "tw_bias", "tw_clkgen"]
WIDTH = 1400
MARGIN = 60


def extent(text):
    """Drawing extent from instance origins, wire ends and text boxes."""
    xs, ys = [], []
    for x, y in re.findall(r"^C \{[^}]*\} (\S+) (\S+) ", text, re.M):
        xs += [float(x) - 60, float(x) + 60]
        ys += [float(y) - 60, float(y) + 60]
    for x1, y1, x2, y2 in re.findall(r"^N (\S+) (\S+) (\S+) (\S+) ", text, re.M):
        xs += [float(x1), float(x2)]
        ys += [float(y1), float(y2)]
    for words, x, y, size in re.findall(r"^T \{(.*?)\} (\S+) (\S+) \S+ \S+ (\S+) ", text, re.M | re.S):
        lines = words.split("\n")
        scale = float(size) * 50
        xs += [float(x), float(x) + max(len(line) for line in lines) * scale * 0.5]
        ys += [float(y), float(y) + len(lines) * scale]
    if not xs:
        raise SystemExit("no drawing found")
    return min(xs) - MARGIN, min(ys) - MARGIN, max(xs) + MARGIN, max(ys) + MARGIN


def figure(cell, scratch):
    sheet = ROOT / "xschem" / f"{cell}.sch"
    left, top, right, bottom = extent(sheet.read_text())
    height = round(WIDTH * (bottom - top) / (right - left))
    svg = scratch / f"{cell}.svg"
    svg.unlink(missing_ok=True)
    rc = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/xschem/xschemrc"
    command = f"xschem print svg {svg} {WIDTH} {height} {left} {top} {right} {bottom}; exit"
    log = subprocess.run(["xschem", "-x", "-q", "--rcfile", str(rc), "--tcl", "set dark_colorscheme 0",
                          "--command", command, str(sheet)], capture_output=True, text=True)
    if not svg.exists() or svg.stat().st_size == 0:
        raise SystemExit(f"xschem drew no figure of {cell}\n{log.stdout}{log.stderr}")
    png = ROOT / "doc" / f"schematic_{cell}.png"
    subprocess.run(["rsvg-convert", "-w", str(WIDTH), "-b", "white", str(svg), "-o", str(png)], check=True)
    print(png.relative_to(ROOT))


def main(cells):
    scratch = ROOT / "build" / "schematic_figures"
    scratch.mkdir(parents=True, exist_ok=True)
    (Path.home() / ".xschem").mkdir(exist_ok=True)
    for cell in cells or CELLS:
        figure(cell, scratch)


if __name__ == "__main__":
    main(sys.argv[1:])
