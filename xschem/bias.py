#!/usr/bin/env python3
"""Cascoded NMOS sink mirror for the three DDCC bias currents."""
from pathlib import Path

from schematic import nmos, wire_load, write

pins = [("IBIAS", "in"), ("IB_AMP", "out"), ("IB_INT1", "out"), ("IB_INT2", "out"),
        ("AVDD", "inout"), ("AVSS", "inout")]

# one unit is 1 uA
MIRROR_W, MIRROR_L = 2, 8
CASCODE_W, CASCODE_L = 2, 1


def units(count, width):
    return f"{count * width}u"


devices = []

# input stack
# IBIAS runs through a cascode diode on top of the mirror diode, so the cascode gate comes from
# the bench current itself and the mirror drains sit at the input's Vgs.
devices += [
    nmos("MCASIN", "IBIAS", "IBIAS", "vbn", "AVSS", units(5, CASCODE_W), f"{CASCODE_L}u", ng=5,
         why="5 units: cascode diode, sets the cascode gates"),
    nmos("MIN", "vbn", "vbn", "AVSS", "AVSS", units(5, MIRROR_W), f"{MIRROR_L}u", ng=5,
         why="5 units of W/L 2/8: 0.25 V overdrive for matching"),
]

# output sinks
for output, count in [("IB_AMP", 5), ("IB_INT1", 3), ("IB_INT2", 4)]:
    source = f"{output.lower()}_source"
    devices += [
        nmos(f"MCAS_{output}", output, "IBIAS", source, "AVSS", units(count, CASCODE_W),
             f"{CASCODE_L}u", ng=count, why=f"{count} units: cascode, {count} uA"),
        nmos(f"MOUT_{output}", source, "vbn", "AVSS", "AVSS", units(count, MIRROR_W),
             f"{MIRROR_L}u", ng=count, why=f"{count} units: mirror, {count} uA"),
    ]

# wire loads
for net, farad in [("IBIAS", "10f"), ("vbn", "10f"), ("IB_AMP", "20f"), ("IB_INT1", "20f"),
                   ("IB_INT2", "20f")]:
    devices.append(wire_load(f"CW_{net}", net, farad))

write(Path(__file__).with_suffix(".sch"), "bias", pins, devices)
