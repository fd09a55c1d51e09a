#!/usr/bin/env python3
"""1-bit transmission-gate DAC for both integrators, with the int2 level ladder."""
from pathlib import Path

from schematic import nmos, pmos, rppd, wire_load, write

pins = [("D", "in"), ("DB", "in"), ("REFP", "in"), ("REFN", "in"), ("Y2A", "out"),
        ("Y2B", "out"), ("AVDD", "inout"), ("AVSS", "inout")]

devices = []

# ladder from REFN up
nodes = ["REFN"] + [f"ladder{k}" for k in range(1, 8)] + ["REFP"]
for k in range(8):
    devices.append(rppd(f"RL{k + 1}", nodes[k + 1], nodes[k], "0.5u", "50u",
                        why="25 kOhm unit, 3.5 uA through the ladder"))
TAP_LOW, TAP_HIGH = "ladder3", "ladder5"


def gate(name, a, b, on, off, wn, wp, why):
    return [nmos(f"MN{name}", a, on, b, "AVSS", wn, "0.45u", why=why),
            pmos(f"MP{name}", a, off, b, "AVDD", wp, "0.45u", why=why)]


# int1 levels
# The REFP gate is wider because its NMOS sees less overdrive at 1.45 V, and at REFN the PMOS is off
# (Vsg 0.75 V), so the NMOS alone carries that edge.
devices += gate("REFP", "Y2A", "REFP", "D", "DB", "4u", "4u", "wider: NMOS overdrive lower at REFP")
devices += gate("REFN", "Y2A", "REFN", "DB", "D", "3u", "1u", "NMOS carries REFN, PMOS off there")

# int2 levels
devices += gate("TAPH", "Y2B", TAP_HIGH, "D", "DB", "1u", "1u", "ladder dominates, 47 kOhm")
devices += gate("TAPL", "Y2B", TAP_LOW, "DB", "D", "1u", "1u", "ladder dominates, 47 kOhm")

# wire loads
for net, farad in [("Y2A", "20f"), ("Y2B", "20f"), (TAP_LOW, "5f"), (TAP_HIGH, "5f"),
                   ("REFP", "10f"), ("REFN", "10f")]:
    devices.append(wire_load(f"CW_{net}", net, farad))

write(Path(__file__).with_suffix(".sch"), "dac", pins, devices)
