#!/usr/bin/env python3
"""Cascoded NMOS sink mirror for the three DDCC bias currents."""
from pathlib import Path

from schematic import Sheet, nmos, wire_load

# one unit is 1 uA
MIRROR_W, MIRROR_L = 2, 8
CASCODE_W, CASCODE_L = 2, 1

OUTPUTS = [("IB_AMP", 5), ("IB_INT1", 3), ("IB_INT2", 4)]


def units(count, width):
    return f"{count * width}u"


sheet = Sheet(["IBIAS", "IB_AMP", "IB_INT1", "IB_INT2", "AVDD", "AVSS"])
sheet.pin("IBIAS", "in", (40, 20))
sheet.pin("AVDD", "inout", (40, -120), left=True)
sheet.pin("AVSS", "inout", (40, 300), left=True)

# input stack
# IBIAS runs through a cascode diode on top of the mirror diode, so the cascode gate comes from
# the bench current itself and the mirror drains sit at the input's Vgs.
sheet.add(nmos("MCASIN", "IBIAS", "IBIAS", "vbn", "AVSS", units(5, CASCODE_W), f"{CASCODE_L}u", ng=5,
               why="5 units: cascode diode, sets the cascode gates"), 200, 60)
sheet.add(nmos("MIN", "vbn", "vbn", "AVSS", "AVSS", units(5, MIRROR_W), f"{MIRROR_L}u", ng=5,
               why="5 units of W/L 2/8: 0.25 V overdrive for matching"), 200, 220)
sheet.wire((40, 20), "MCASIN.D")
sheet.wire("MCASIN.G", (180, 20))
sheet.wire("MCASIN.S", "MIN.D")
sheet.label((220, 120), "vbn")
sheet.wire("MIN.G", (180, 140), (220, 140))
sheet.bulks(["MCASIN", "MIN"], 300)
sheet.wire("MIN.S", (220, 300))

# output sinks
last = 0
for index, (output, count) in enumerate(OUTPUTS):
    x = 500 + index * 280
    source = f"{output.lower()}_source"
    cascode = sheet.add(nmos(f"MCAS_{output}", output, "IBIAS", source, "AVSS", units(count, CASCODE_W),
                             f"{CASCODE_L}u", ng=count, why=f"{count} units: cascode, {count} uA"), x, 60)
    mirror = sheet.add(nmos(f"MOUT_{output}", source, "vbn", "AVSS", "AVSS", units(count, MIRROR_W),
                            f"{MIRROR_L}u", ng=count, why=f"{count} units: mirror, {count} uA"), x, 220)
    sheet.wire(f"{cascode}.S", f"{mirror}.D")
    sheet.label((x + 20, 120), source)
    sheet.wire(f"{cascode}.G", (x - 20, 20))
    sheet.wire(f"{mirror}.G", (x - 20, 140))
    sheet.bulks([cascode, mirror], 300)
    sheet.wire(f"{mirror}.S", (x + 20, 300))
    sheet.wire(f"{cascode}.D", (x + 20, -80 + index * 30), (1400, -80 + index * 30))
    sheet.pin(output, "out", (1400, -80 + index * 30))
    last = x
sheet.wire((180, 20), (last - 20, 20))
sheet.wire((220, 140), (last - 20, 140))

# wire loads
for index, (net, farad) in enumerate([("IBIAS", "10f"), ("vbn", "10f"), ("IB_AMP", "20f"),
                                      ("IB_INT1", "20f"), ("IB_INT2", "20f")]):
    sheet.add(wire_load(f"CW_{net}", net, farad), 1400 + index * 160, 270,
              note=False if index else (0, 50))
sheet.wire((40, 300), (1400 + 4 * 160, 300))

sheet.write(Path(__file__).with_suffix(".sch"), "bias")
