#!/usr/bin/env python3
"""1-bit transmission-gate DAC for both integrators, with the int2 level ladder."""
from pathlib import Path

from schematic import Sheet, nmos, pmos, rppd, wire_load

sheet = Sheet(["D", "DB", "REFP", "REFN", "Y2A", "Y2B", "AVDD", "AVSS"])
TOP, BOTTOM = -60, 650
sheet.pin("AVDD", "inout", (40, TOP), left=True)
sheet.pin("AVSS", "inout", (40, BOTTOM), left=True)
sheet.pin("D", "in", (40, 300))
sheet.pin("DB", "in", (40, 340))
sheet.pin("REFP", "in", (40, 40))
sheet.pin("REFN", "in", (40, 600))

# ladder from REFN up
nodes = ["REFN"] + [f"ladder{k}" for k in range(1, 8)] + ["REFP"]
ladder = [rppd(f"RL{k + 1}", nodes[k + 1], nodes[k], "0.5u", "50u",
               why="25 kOhm unit, 3.5 uA through the ladder") for k in range(8)]
sheet.column(ladder[::-1], 300, 100, note=(-180, -70))
sheet.wire((40, 40), "RL8.P")
sheet.wire((40, 600), "RL1.M")
TAP_LOW, TAP_HIGH = "ladder3", "ladder5"


def gate(name, x, y, a, b, on, off, wn, wp, why):
    """NMOS on the left, PMOS mirrored upright on the right, a on top and b below."""
    sheet.add(nmos(f"MN{name}", a, on, b, "AVSS", wn, "0.45u", why=why), x, y, note=(30, 40))
    sheet.add(pmos(f"MP{name}", a, off, b, "AVDD", wp, "0.45u"), x + 200, y, rot=2, flip=1)
    sheet.wire(f"MN{name}.D", f"MP{name}.D")
    sheet.wire(f"MN{name}.S", f"MP{name}.S")
    sheet.label(f"MN{name}.S", right=False)
    sheet.bulks([f"MN{name}"], BOTTOM)
    sheet.bulks([f"MP{name}"], TOP)


# int1 levels
# The REFP gate is wider because its NMOS sees less overdrive at 1.45 V, and at REFN the PMOS is off
# (Vsg 0.75 V), so the NMOS alone carries that edge.
gate("REFP", 600, 200, "Y2A", "REFP", "D", "DB", "4u", "4u", "wider: NMOS overdrive lower at REFP")
gate("REFN", 600, 450, "Y2A", "REFN", "DB", "D", "3u", "1u", "NMOS carries REFN, PMOS off there")
sheet.wire((720, 420), (720, 170))
sheet.wire((720, 170), (720, 60), (1500, 60))
sheet.pin("Y2A", "out", (1500, 60))

# int2 levels
gate("TAPH", 1100, 200, "Y2B", TAP_HIGH, "D", "DB", "1u", "1u", "ladder dominates, 47 kOhm")
gate("TAPL", 1100, 450, "Y2B", TAP_LOW, "DB", "D", "1u", "1u", "ladder dominates, 47 kOhm")
sheet.wire((1220, 420), (1220, 170))
sheet.wire((1220, 170), (1220, 100), (1500, 100))
sheet.pin("Y2B", "out", (1500, 100))

# wire loads
loads = [("Y2A", "20f"), ("Y2B", "20f"), (TAP_LOW, "5f"), (TAP_HIGH, "5f"), ("REFP", "10f"), ("REFN", "10f")]
for index, (net, farad) in enumerate(loads):
    sheet.add(wire_load(f"CW_{net}", net, farad), 1600 + index * 150, BOTTOM - 30,
              note=False if index else (0, 50))
sheet.wire((40, TOP), (1330, TOP))
sheet.wire((40, BOTTOM), (1600 + 5 * 150, BOTTOM))

sheet.write(Path(__file__).with_suffix(".sch"), "dac")
