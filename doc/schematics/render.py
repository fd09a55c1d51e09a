#!/usr/bin/env python3
"""Draws each leaf schematic as xschem exports it, into doc/schematics/CELL.png."""
import os
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
XSCHEMRC = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "xschem" / "xschemrc"
PIXELS_PER_UNIT = 0.8
MOST_PIXELS = 3000


def span(schematic):
    """Width of the drawing in xschem units, from its instances and wires."""
    xs = []
    for line in schematic.read_text().splitlines():
        fields = line.split()
        if line.startswith("C {"):
            xs.append(float(line.split("}", 1)[1].split()[0]))
        elif line.startswith("N "):
            xs += [float(fields[1]), float(fields[3])]
    return max(xs) - min(xs)


def render(cell, folder):
    svg = folder / f"{cell}.svg"
    subprocess.run(["xschem", "-q", "-x", "--rcfile", str(XSCHEMRC),
                    "--tcl", "set undo_type memory; set dark_colorscheme 0",
                    "--svg", "--plotfile", str(svg), str(ROOT / "xschem" / f"{cell}.sch")],
                   cwd=folder, check=True, capture_output=True)

    # ImageMagick's own SVG reader stops on the larger sheets, so librsvg draws them through
    # gdk-pixbuf, and convert only trims, scales and cuts the palette
    drawn = folder / f"{cell}_drawn.png"
    subprocess.run(["gdk-pixbuf-thumbnailer", "-s", "6000", str(svg), str(drawn)], check=True)
    png = ROOT / "doc" / "schematics" / f"{cell}.png"
    width = min(MOST_PIXELS, round(PIXELS_PER_UNIT * span(ROOT / "xschem" / f"{cell}.sch")))
    subprocess.run(["convert", str(drawn), "-background", "white", "-flatten", "-trim",
                    "-resize", f"{width}x", "-bordercolor", "white", "-border", "20",
                    "-colors", "12", "-strip", f"PNG8:{png}"], check=True)
    return png


def main(cells):
    os.makedirs(Path.home() / ".xschem", exist_ok=True)
    with tempfile.TemporaryDirectory() as folder:
        for cell in cells:
            print(render(cell, Path(folder)).relative_to(ROOT))


if __name__ == "__main__":
    main(sys.argv[1:])
